* pin-to-node gain alpha, from a 20 mV differential step between track and compare
vdd vdd 0 {vdd}
iib vdd ib 1u
vp1 p1 0 pulse(0 {vdd} 0 1n 1n 239n 500n)
vp1e p1e 0 pulse(0 {vdd} 0 1n 1n 236n 500n)
vp2 p2 0 pulse(0 {vdd} 245n 1n 1n 244n 500n)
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
.control
tran 0.1n 300n
let xd = v(xdut.xp)-v(xdut.xn)
meas tran track find xd at=236n
meas tran compare find xd at=260n
let alpha = (track-compare)/0.02
print alpha
quit
.endc
.end
