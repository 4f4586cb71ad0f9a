* kit devices at fixed bias, so that only the models change with the corner
vtop top 0 dc 0 ac 1
vdn drain_n 0 0.9
vgn gate_n 0 0.9
vhigh high 0 1.8
vdp drain_p 0 0.9
vgp gate_p 0 0.9
xdut top drain_n gate_n drain_p gate_p high kit_devices
.control
op
let nfet_ua = -i(vdn)*1e6
let pfet_ua = i(vdp)*1e6
print nfet_ua
print pfet_ua
ac lin 1 1meg 1meg
let mim_ff = -imag(i(vtop))/(2*pi*1e6)*1e15
print mim_ff
quit
.endc
.end
