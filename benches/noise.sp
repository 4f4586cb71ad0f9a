* input-referred noise: frozen track-state charge and compare-phase preamplifier noise at the rise of lat
.include benches/clocks.sp
vdd vdd 0 {vdd}

* clocks, in track at the operating point; lat stays low, so the preamplifier settles undisturbed
vp1 p1 0 dc {vdd} pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 dc {vdd} pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 dc 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 0

* pin sources: at 10 ns every pin steps up by 50 mV, and the inputs part by 4 mV
vip sip 0 dc 0.9 ac 1 pwl(0 0.9 10n 0.9 11n 0.952)
vin sin 0 dc 0.9 pwl(0 0.9 10n 0.9 11n 0.948)
vrp srp 0 dc 0.9 pwl(0 0.9 10n 0.9 11n 0.95)
vrn srn 0 dc 0.9 pwl(0 0.9 10n 0.9 11n 0.95)

* comparator under test, with an ammeter in series with each input load
iib vdd ib 1u
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp loadp 1p
cin vinn loadn 1p
vloadp loadp 0 0
vloadn loadn 0 0
xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator

* second comparator with the inputs exchanged
iib_r vdd ib_r 1u
rip_r sin vinp_r 1k
rin_r sip vinn_r 1k
rrp_r srp refp_r 1k
rrn_r srn refn_r 1k
cip_r vinp_r 0 1p
cin_r vinn_r 0 1p
xreversed vinp_r vinn_r refp_r refn_r p1 p1e p2 lat outp_r outn_r ib_r vdd 0 comparator

* In compare the summing nodes have no dc path, so each is held at its own output, the level that the
* auto-zero leaves, through a noiseless 1 Gohm that is far slower than a period.
rholdp xdut.xp xdut.dp 1e9 noisy=0
rholdn xdut.xn xdut.dn 1e9 noisy=0
rholdp_r xreversed.xp xreversed.dp 1e9 noisy=0
rholdn_r xreversed.xn xreversed.dn 1e9 noisy=0

* summing-node charge over Ctot; both gains are set once the transient has measured them
enode node 0 xdut.xp xdut.xn 1
einputs inputs node xdut.ap xdut.an 0
erefs charge inputs xdut.bp xdut.bn 0

.csparam track_read={p1e_fall-edge}
.csparam compare_read={p2_fall-10n}
.csparam compare_start={p2_rise}
.csparam tpre={tpre}
.csparam charge_to={p1e_fall-7n}

.control
* the differential steps are about a thousandth of the node voltages, so the default reltol is too loose
option reltol=1e-5
tran 1n $&compare_read

* capacitor charge through the pins in track
let iinp = (v(sip)-v(vinp))/1k - i(vloadp)
let iinn = (v(sin)-v(vinn))/1k - i(vloadn)
let irefp = (v(srp)-v(refp))/1k
let irefn = (v(srn)-v(refn))/1k
meas tran qinp integ iinp from=5n to=$&charge_to
meas tran qinn integ iinn from=5n to=$&charge_to
meas tran qrefp integ irefp from=5n to=$&charge_to
meas tran qrefn integ irefn from=5n to=$&charge_to

* summing nodes and preamplifier outputs, end of track and end of compare
let x = v(xdut.xp)-v(xdut.xn)
let d = v(xdut.dp)-v(xdut.dn)
let xr = v(xreversed.xp)-v(xreversed.xn)
let dr = v(xreversed.dp)-v(xreversed.dn)
meas tran x_track find x at=$&track_read
meas tran x_compare find x at=$&compare_read
meas tran d_track find d at=$&track_read
meas tran d_compare find d at=$&compare_read
meas tran xr_track find xr at=$&track_read
meas tran xr_compare find xr at=$&compare_read
meas tran dr_track find dr at=$&track_read
meas tran dr_compare find dr at=$&compare_read

* the instances see inputs 8 mV apart, and their difference cancels the injection offset of the p1e edge
let alpha = ((xr_compare-xr_track)-(x_compare-x_track))/8e-3
let preamp_gain = -((d_compare-d_track)-(dr_compare-dr_track))/((x_compare-x_track)-(xr_compare-xr_track))
let ratio = (qrefp+qrefn)/(qinp+qinn)
print alpha
print preamp_gain

* settling time constant of the preamplifier in compare: the output of the two instances' difference
* reaches 1 - 1/e of its final change one tau after p2 starts to rise
let dd = d - dr
let dd_track = d_track - dr_track
let dd_compare = d_compare - dr_compare
let dd_tau = dd_track + (1 - exp(-1))*(dd_compare - dd_track)
meas tran t_tau when dd=$&dd_tau cross=1 from=$&compare_start
let preamp_tau_ns = (t_tau - compare_start)*1e9
print preamp_tau_ns

* The latch decides at the rise of lat.  The preamplifier starts each compare phase from its auto-zeroed
* state, so by then its output noise power has grown to 1 - exp(-2 tpre/tau) of the .noise total and its
* signal to 1 - exp(-tpre/tau) of the settled gain.
let ratio_tpre = tpre/(t_tau - compare_start)
let noise_compare_factor = sqrt(1 - exp(-2*ratio_tpre))/(1 - exp(-ratio_tpre))
print noise_compare_factor

* frozen part, track state
let gain_inputs = -alpha
let gain_refs = -alpha*ratio
alter @einputs[gain] = gain_inputs
alter @erefs[gain] = gain_refs
let probes_set = 0
if (@einputs[gain] = gain_inputs) & (@erefs[gain] = gain_refs)
  let probes_set = 1
end
noise v(charge) vip dec 20 1e6 1e10
set frozen_plot = $curplot

* compare part
setplot tran1
alter @vp1[dc] = 0
alter @vp1e[dc] = 0
alter @vp2[dc] = @vdd[dc]
noise v(xdut.dp, xdut.dn) vip dec 20 1e6 1e10
set compare_plot = $curplot

* referred to the pins
setplot tran1
if probes_set = 1
  let noise_frozen_mv = {$frozen_plot}.onoise_total*1e3/alpha
end
let noise_compare_settled_mv = {$compare_plot}.onoise_total*1e3/(preamp_gain*alpha)
let noise_compare_mv = noise_compare_settled_mv*noise_compare_factor
if (alpha > 0) & (preamp_gain > 0) & (noise_compare_settled_mv > 0)
  print noise_compare_settled_mv
end
if (alpha > 0) & (noise_frozen_mv > 0)
  print noise_frozen_mv
end
if (alpha > 0) & (preamp_gain > 0) & (noise_compare_mv > 0)
  print noise_compare_mv
end
if (alpha > 0) & (preamp_gain > 0) & (noise_frozen_mv > 0) & (noise_compare_mv > 0)
  let noise_mv = sqrt(noise_frozen_mv^2+noise_compare_mv^2)
  print noise_mv
end
quit
.endc
.end
