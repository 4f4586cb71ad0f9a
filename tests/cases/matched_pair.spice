* two equal nfet_01v8 devices, diode connected, for the mismatch tests
.subckt matched_pair gate_a gate_b
xa gate_a gate_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb gate_b gate_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends matched_pair
