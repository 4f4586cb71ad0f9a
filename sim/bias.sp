* operating point of the preamplifier in track, flat netlist
vss vss 0 0
vdd vdd 0 {vdd}
* ibias is fed from ground, so that the vdd source carries only the block's own current
iib 0 ibias 1u
vp1 p1 0 {vdd}
vp1e p1e 0 {vdd}
vp2 p2 0 0
vlat lat 0 0
vip vinp 0 0.9625
vin vinn 0 0.8375
vrp refp 0 0.9625
vrn refn 0 0.8375
.control
op
let summing_v = v(xp)
let tail_v = v(tail)
let tail_vdsat = @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_ua = @m.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
let diode_ua = @m.xloadp.msky130_fd_pr__pfet_01v8[id]*1e6
let bleed_ua = @m.xbleedp.msky130_fd_pr__pfet_01v8[id]*1e6
let bias_ua = @m.xbiasn.msky130_fd_pr__nfet_01v8[id]*1e6
let supply_ua = -i(vdd)*1e6 + 1
print summing_v tail_v tail_vdsat tail_ua diode_ua bleed_ua bias_ua supply_ua
quit
.endc
.end
