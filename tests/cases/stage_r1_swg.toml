# the stage of the first design review (R1): SWG an nfet 0.5/0.15 to a summing-node common mode of 0.9 V

[stage]
bits = 1.5
sample_rate = "2 MHz"
vdd = "1.8 V"
vref = "0.5 V"
common_mode = "0.9 V"
threshold = "125 mV"
max_input_frequency = "1 MHz"

# shares of the correction range, vref/4
[shares]
aperture = "62.5 mV"
comparator = "50 mV"
mdac = "12.5 mV"

# the clock edges and the first cut's t_pre are in benches/clocks.sp
[timing]
max_t_pre = "40 ns"

[mdac]
sampling_capacitance = "1 pF"
summing_common_mode = "0.9 V"

# summing node to Vcm1
[mdac.swg]
device = "nfet_01v8"
w = "0.5 um"
l = "0.15 um"
gate = "vdd"

# stage input to the sampling capacitor, gate at the input plus vdd
[mdac.swi]
device = "nfet_01v8"
w = "4 um"
l = "0.15 um"
gate = "boosted"
