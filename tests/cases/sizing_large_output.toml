# sizes of trial 37 of the stopped search study comparator-tpe-s1 at commit 47f314a, written by shoalfit.sizing.sizing_text;
# the second case of the offset-model test, with diode loads of 3.435 by 1.535 um and a latch input pair of 6.22 by 0.165 um
# (0.5 by 0.5 and 2 by 0.5 in the first cut); its benches take t_pre = 38 ns

[mos.clk_n]
w = 0.42
l = 0.15
nf = 1

[mos.clk_p]
w = 0.84
l = 0.15
nf = 1

[mos.sw_n]
w = 1.04
l = 0.15
nf = 1

[mos.sw_p]
w = 1.77
l = 0.15
nf = 1

[mos.az_n]
w = 1.61
l = 0.27
nf = 1

[mos.az_p]
w = 0.94
l = 0.315
nf = 1

[mos.pair]
w = 15.93
l = 0.51
nf = 2

[mos.pair_dummy]
w = 7.965
l = 0.51
nf = 1

[mos.tail]
w = 16.02
l = 1
nf = 6

[mos.mirror]
w = 2
l = 1
nf = 1

[mos.bias_n]
w = 2
l = 1
nf = 1

[mos.load]
w = 3.435
l = 1.535
nf = 1

[mos.load_dummy]
w = 3.435
l = 1.535
nf = 1

[mos.bleed]
w = 2.34
l = 1
nf = 4

[mos.bias_p]
w = 1
l = 1
nf = 1

[mos.latch_tail]
w = 0.63
l = 0.44
nf = 1

[mos.latch_in]
w = 6.22
l = 0.165
nf = 2

# the kick neutralisers of the signed-off cut, which the template now needs
[mos.latch_neut]
w = 3.0
l = 0.15
nf = 1

[mos.latch_xn]
w = 1.395
l = 0.29
nf = 1

[mos.latch_xp]
w = 0.965
l = 0.21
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
w = 1
l = 0.15
nf = 1

[mos.out_nor_n]
w = 1
l = 0.15
nf = 1

[mos.out_nor_p]
w = 0.42
l = 0.15
nf = 1

[cap.cin]
w = 8.275
l = 8.275

[cap.cref]
w = 8.275
l = 8.275

[cap.cband]
w = 2.0
l = 2.0
