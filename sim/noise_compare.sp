* compare-phase noise, gain, bandwidth and small-signal parameters of the preamplifier, flat netlist
vss vss 0 0
vdd vdd 0 {vdd}
iib vdd ibias 1u
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
vlat lat 0 0
vip vinp 0 0.9
vin vinn 0 0.9
vrp refp 0 0.9
vrn refn 0 0.9
* the summing nodes take their auto-zero level from the outputs through noiseless resistors, and are driven at ac through large capacitors
rxp xp dp 1e9 noisy=0
rxn xn dn 1e9 noisy=0
cxp xp axp 1
cxn xn axn 1
vaxp axp 0 dc 0 ac 0.5
vaxn axn 0 dc 0 ac 0.5 180
.control
op
let gm_pair = @m.xpairp.msky130_fd_pr__nfet_01v8[gm]*1e6
let gm_load = @m.xloadp.msky130_fd_pr__pfet_01v8[gm]*1e6
let gm_bleed = @m.xbleedp.msky130_fd_pr__pfet_01v8[gm]*1e6
let gds_sum = (@m.xpairp.msky130_fd_pr__nfet_01v8[gds]+@m.xloadp.msky130_fd_pr__pfet_01v8[gds]+@m.xbleedp.msky130_fd_pr__pfet_01v8[gds])*1e6
print gm_pair gm_load gm_bleed gds_sum
ac dec 20 10 1e10
let gain = mag(v(dp)-v(dn))/mag(v(xp)-v(xn))
let preamp_gain = gain[0]
let corner_gain = preamp_gain/sqrt(2)
print preamp_gain
meas ac f3db when gain=$&corner_gain fall=1
noise v(dp,dn) vaxp dec 20 1e6 1e10
setplot noise2
let out_uv = onoise_total*1e6
print out_uv
quit
.endc
.end
