# the first cut, signed off at 8b92389 before the band capacitor, with the 2 by 2 um band capacitor and the bias_n
# group (equal to mirror) that the template now needs; a drawn point of sizing/area_drawn.toml and the sizing of the
# tests that hold the candidate deck and the margin corner against figures typed from it

[mos.clk_n]
w = 0.42
l = 0.15
nf = 1

[mos.clk_p]
w = 0.84
l = 0.15
nf = 1

[mos.sw_n]
w = 1.0
l = 0.15
nf = 1

[mos.sw_p]
w = 2.0
l = 0.15
nf = 1

[mos.az_n]
w = 0.42
l = 0.15
nf = 1

[mos.az_p]
w = 0.84
l = 0.15
nf = 1

[mos.pair]
w = 8.0
l = 0.5
nf = 2

[mos.pair_dummy]
w = 4.0
l = 0.5
nf = 1

[mos.tail]
w = 10.0
l = 1.0
nf = 5

[mos.mirror]
w = 2.0
l = 1.0
nf = 1

[mos.bias_n]
w = 2.0
l = 1.0
nf = 1

[mos.load]
w = 0.5
l = 0.5
nf = 1

[mos.load_dummy]
w = 0.5
l = 0.5
nf = 1

[mos.bleed]
w = 2.0
l = 1.0
nf = 2

[mos.bias_p]
w = 1.0
l = 1.0
nf = 1

[mos.latch_tail]
w = 2.0
l = 0.15
nf = 1

[mos.latch_in]
w = 2.0
l = 0.5
nf = 1

# the kick neutralisers of the signed-off cut, which the template now needs
[mos.latch_neut]
w = 3.0
l = 0.15
nf = 1

[mos.latch_xn]
w = 1.0
l = 0.3
nf = 1

[mos.latch_xp]
w = 1.0
l = 0.3
nf = 1

[mos.latch_pre]
w = 0.42
l = 0.15
nf = 1

[mos.out_inv_n]
w = 0.42
l = 0.3
nf = 1

[mos.out_inv_p]
w = 1.0
l = 0.15
nf = 1

[mos.out_nor_n]
w = 1.0
l = 0.15
nf = 1

[mos.out_nor_p]
w = 0.42
l = 0.15
nf = 1

[cap.cin]
w = 7.0
l = 7.0

[cap.cref]
w = 7.0
l = 7.0

[cap.cband]
w = 2.0
l = 2.0
