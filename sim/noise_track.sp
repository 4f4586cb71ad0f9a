* track-state noise at the summing nodes: node voltage and frozen charge
.param cin=103f crf=103f alpha=0.4145 ctot={cin/alpha}
vdd vdd 0 {vdd}
iib vdd ib 1u
vp1 p1 0 {vdd}
vp1e p1e 0 {vdd}
vp2 p2 0 0
vlat lat 0 0
vip sip 0 dc 0.9625 ac 1
vin sin 0 0.8375
vrp srp 0 0.9625
vrn srn 0 0.8375
rip sip vinp 1k
rin sin vinn 1k
rrp srp refp 1k
rrn srn refn 1k
cip vinp 0 1p
cin vinn 0 1p
xdut vinp vinn refp refn p1 p1e p2 lat outp outn ib vdd 0 comparator
bnode node 0 v = v(xdut.xp)-v(xdut.xn)
bcharge charge 0 v = v(xdut.xp)-v(xdut.xn) - (cin*(v(xdut.ap)-v(xdut.an)) + crf*(v(xdut.bp)-v(xdut.bn)))/ctot
.control
op
let xaz = v(xdut.xp)
print xaz
noise v(node) vip dec 20 1e6 1e10
setplot noise2
let node_uv = onoise_total*1e6
print node_uv
noise v(charge) vip dec 20 1e6 1e10
setplot noise4
let charge_uv = onoise_total*1e6
print charge_uv
quit
.endc
.end
