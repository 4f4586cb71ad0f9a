* comparator decisions at 1 mV from the threshold, schematic netlist
.param per=500n tpre=20n
.param d0=0.105 d1=0.126 d2=0.124 d3=0.145
vdd vdd 0 {vdd}
iib vdd ib 1u
vp1 p1 0 pulse(0 {vdd} 0 1n 1n 239n {per})
vp1e p1e 0 pulse(0 {vdd} 0 1n 1n 236n {per})
vp2 p2 0 pulse(0 {vdd} 245n 1n 1n 244n {per})
vlat lat 0 pulse(0 {vdd} {245n+tpre} 1n 1n {244n-tpre} {per})
vip sip 0 pwl(0 {0.9+d0/2} 499n {0.9+d0/2} 500n {0.9+d1/2} 999n {0.9+d1/2} 1000n {0.9+d2/2} 1499n {0.9+d2/2} 1500n {0.9+d3/2})
vin sin 0 pwl(0 {0.9-d0/2} 499n {0.9-d0/2} 500n {0.9-d1/2} 999n {0.9-d1/2} 1000n {0.9-d2/2} 1499n {0.9-d2/2} 1500n {0.9-d3/2})
vrp srp 0 0.9625
vrn srn 0 0.8375
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp 0 1p
cin vinn 0 1p
xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator
.control
tran 0.05n 2000n
wrdata outputs.txt v(outp) v(outn)
quit
.endc
.end
