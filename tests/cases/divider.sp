* divider ratio, a deck for the simulation runner tests
vdd vdd 0 {vdd}
xdut vdd mid 0 divider
.control
op
let ratio = v(mid)/v(vdd)
let supply = v(vdd)
print ratio
print supply
quit
.endc
.end
