* pin-to-node gain alpha, from a 20 mV differential step between track and compare
.include benches/clocks.sp
vdd vdd 0 {vdd}
iib vdd ib 1u
vp1 p1 0 pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 0
vip sip 0 0.91
vin sin 0 0.89
vrp srp 0 0.9
vrn srn 0 0.9
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp 0 1p
cin vinn 0 1p
xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator
.csparam track_read={p1e_fall-edge}
.csparam compare_read={p2_rise+15n}
.csparam run_end={p2_rise+55n}
.control
tran 0.1n $&run_end
let xd = v(xdut.xp)-v(xdut.xn)
meas tran track find xd at=$&track_read
meas tran compare find xd at=$&compare_read
let alpha = (track-compare)/0.02
print alpha
quit
.endc
.end
