* clock timing of the stage at 2 MS/s, included by every bench and design deck and read by shoalfit.clocks
* each time is the start of an edge; p1 and p1e rise so that they are high again at the end of the period
.param period=500n edge=1n
.param p1e_fall=237n p1_fall=240n
.param p2_rise=245n p2_fall=490n
.param tpre=25n
