* gate voltage difference of two equal nfets at equal current
ia 0 gate_a 10u
ib 0 gate_b 10u
xdut gate_a gate_b matched_pair
.control
op
let vgs_difference_mv = (v(gate_a)-v(gate_b))*1e3
print vgs_difference_mv
quit
.endc
.end
