* compare-phase noise of the preamplifier, flat netlist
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
ac lin 1 10 10
let preamp_gain = mag(v(dp)-v(dn))/mag(v(xp)-v(xn))
print preamp_gain
noise v(dp,dn) vaxp dec 20 1e6 1e10
setplot noise2
let out_uv = onoise_total*1e6
print out_uv
quit
.endc
.end
