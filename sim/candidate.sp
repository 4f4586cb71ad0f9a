* candidate figures of the sizing search: operating point in track, sampling delay, preamplifier settling, flat netlist with summing-node ammeters
.include benches/clocks.sp
vss vss 0 0
vdd vdd 0 {vdd}
iib vdd ibias 1u

* clocks: track at the operating point, then one compare phase with lat held low
vp1 p1 0 dc {vdd} pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 dc {vdd} pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 dc 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 0

* references at the threshold; the inputs step from the common mode to 10 mV above it
vip vinp 0 dc {vcm} ac 1 pwl(0 {vcm} 5n {vcm} 6n {vcm+threshold/2+overdrive/2})
vin vinn 0 dc {vcm} ac 1 180 pwl(0 {vcm} 5n {vcm} 6n {vcm-threshold/2-overdrive/2})
vrp refp 0 {vcm+threshold/2}
vrn refn 0 {vcm-threshold/2}

* differential test current into the summing nodes, off in the first .ac
iacp 0 xp dc 0 ac 0
iacn 0 xn dc 0 ac 0 180

.csparam f_ac={f_ac}
.csparam lat_rise={p2_rise+tpre}
.csparam p2_rise={p2_rise}
.csparam final_at={p2_fall-2n}
.control
op
let pair_id = @m.xpairp.msky130_fd_pr__nfet_01v8[id]
let pair_gm = @m.xpairp.msky130_fd_pr__nfet_01v8[gm]
let pair_gds = @m.xpairp.msky130_fd_pr__nfet_01v8[gds]
let load_id = @m.xloadp.msky130_fd_pr__pfet_01v8[id]
let pair_n_id = @m.xpairn.msky130_fd_pr__nfet_01v8[id]
let load_n_id = @m.xloadn.msky130_fd_pr__pfet_01v8[id]
let load_gm = @m.xloadp.msky130_fd_pr__pfet_01v8[gm]
let load_gds = @m.xloadp.msky130_fd_pr__pfet_01v8[gds]
let bleed_id = @m.xbleedp.msky130_fd_pr__pfet_01v8[id]
let bleed_gm = @m.xbleedp.msky130_fd_pr__pfet_01v8[gm]
let bleed_gds = @m.xbleedp.msky130_fd_pr__pfet_01v8[gds]
let tail_id = @m.xtail.msky130_fd_pr__nfet_01v8[id]
let tail_vds = @m.xtail.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let az_g = @m.xazpn.msky130_fd_pr__nfet_01v8[gds] + @m.xazpp.msky130_fd_pr__pfet_01v8[gds]
let input_g = @m.xsinpn.msky130_fd_pr__nfet_01v8[gds] + @m.xsinpp.msky130_fd_pr__pfet_01v8[gds]
let summing_v = v(xp)
let output_v = v(dp)
print pair_id pair_gm pair_gds load_id load_gm load_gds bleed_id bleed_gm bleed_gds pair_n_id load_n_id
print tail_id tail_vds tail_vdsat az_g input_g summing_v output_v

* sampling delay: the charge through the auto-zero switches over the differential input, whose first moment is Re(Y)/(w Im(Y))
ac lin 1 $&f_ac $&f_ac
let y_input = (i(vazp)-i(vazn))/(v(vinp)-v(vinn))
let c_input = abs(imag(y_input))/(2*pi*f_ac)
let tau_comparator = real(y_input)/(2*pi*f_ac*imag(y_input))
print c_input tau_comparator

* summing-node admittance of one half with the inputs held
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iacp[acmag] = 1
alter @iacn[acmag] = 1
ac lin 1 $&f_ac $&f_ac
let y_summing = 2/(v(xp)-v(xn))
let ac_g = real(y_summing)
let c_summing = imag(y_summing)/(2*pi*f_ac)
print ac_g c_summing

* settling of the preamplifier outputs in compare, lat held low
tran 0.2n $&final_at
let d = v(dp)-v(dn)
meas tran d_final find d at=$&final_at
meas tran d_lat find d at=$&lat_rise
let settled_fraction = d_lat/d_final
let target = 0.95*d_final
meas tran t_95 when d=$&target cross=last from=$&p2_rise
let settling_time = t_95 - p2_rise
print d_final d_lat settled_fraction settling_time
quit
.endc
.end
