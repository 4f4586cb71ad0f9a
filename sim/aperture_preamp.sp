* auto-zeroed preamplifier in track: operating point and differential impedance of the summing nodes, flat netlist
vss vss 0 0
vdd vdd 0 {vdd}
iib vdd ibias 1u
vp1 p1 0 {vdd}
vp1e p1e 0 {vdd}
vp2 p2 0 0
vlat lat 0 0
vip vinp 0 {vcm}
vin vinn 0 {vcm}
vrp refp 0 {vcm+threshold/2}
vrn refn 0 {vcm-threshold/2}
iacp 0 xp dc 0 ac 1
iacn 0 xn dc 0 ac 1 180
.csparam f_ac={f_ac}
.control
op
let pair_gm = @m.xpairp.msky130_fd_pr__nfet_01v8[gm]
let pair_gds = @m.xpairp.msky130_fd_pr__nfet_01v8[gds]
let load_gm = @m.xloadp.msky130_fd_pr__pfet_01v8[gm]
let load_gds = @m.xloadp.msky130_fd_pr__pfet_01v8[gds]
let bleed_gds = @m.xbleedp.msky130_fd_pr__pfet_01v8[gds]
let az_g = @m.xazpn.msky130_fd_pr__nfet_01v8[gds] + @m.xazpp.msky130_fd_pr__pfet_01v8[gds]
let input_g = @m.xsinpn.msky130_fd_pr__nfet_01v8[gds] + @m.xsinpp.msky130_fd_pr__pfet_01v8[gds]
let summing_v = v(xp)
print pair_gm pair_gds load_gm load_gds bleed_gds az_g input_g summing_v
ac lin 1 $&f_ac $&f_ac
let y = 2/(v(xp)-v(xn))
let ac_g = real(y)
let ac_c = imag(y)/(2*pi*f_ac)
print ac_g ac_c
quit
.endc
.end
