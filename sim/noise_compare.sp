* compare-phase noise of the preamplifier, flat netlist
.param xaz=0.85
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
* the floating summing nodes are held at their auto-zero level by noiseless resistors
vbxp bxp 0 dc {xaz} ac 0.5
vbxn bxn 0 dc {xaz} ac 0.5 180
rxp xp bxp 1e9 noisy=0
rxn xn bxn 1e9 noisy=0
.control
ac lin 1 10 10
let preamp_gain = mag(v(dp)-v(dn))/mag(v(xp)-v(xn))
print preamp_gain
noise v(dp,dn) vbxp dec 20 1e6 1e10
setplot noise2
let out_uv = onoise_total*1e6
print out_uv
quit
.endc
.end
