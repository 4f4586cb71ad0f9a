* comparator decisions at 1 mV from the threshold, schematic netlist
.include benches/clocks.sp
.param d0=0.105 d1=0.126 d2=0.124 d3=0.145
vdd vdd 0 {vdd}
iib vdd ib 1u
vp1 p1 0 pulse({vdd} 0 {p1_fall} {edge} {edge} {period-p1_fall-2*edge} {period})
vp1e p1e 0 pulse({vdd} 0 {p1e_fall} {edge} {edge} {period-p1e_fall-2*edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_rise} {edge} {edge} {p2_fall-p2_rise-edge} {period})
vlat lat 0 pulse(0 {vdd} {p2_rise+tpre} {edge} {edge} {p2_fall-p2_rise-tpre-edge} {period})
* each level holds from one edge after p2 falls to the same point of the next period
.param move={p2_fall+2*edge}
vip sip 0 pwl(0 {0.9+d0/2} {move} {0.9+d0/2} {move+edge} {0.9+d1/2} {period+move} {0.9+d1/2} {period+move+edge} {0.9+d2/2} {2*period+move} {0.9+d2/2} {2*period+move+edge} {0.9+d3/2})
vin sin 0 pwl(0 {0.9-d0/2} {move} {0.9-d0/2} {move+edge} {0.9-d1/2} {period+move} {0.9-d1/2} {period+move+edge} {0.9-d2/2} {2*period+move} {0.9-d2/2} {2*period+move+edge} {0.9-d3/2})
vrp srp 0 0.9625
vrn srn 0 0.8375
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp 0 1p
cin vinn 0 1p
xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator
.csparam run_end={4*period}
.control
tran 0.05n $&run_end
wrdata outputs.txt v(outp) v(outn)
quit
.endc
.end
