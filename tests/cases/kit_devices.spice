* one MIM capacitor and one transistor of each kind, for the corner header tests
.subckt kit_devices top drain_n gate_n drain_p gate_p high
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp drain_p gate_p high high sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends kit_devices
