# search space around the first cut at 5 by 5 um capacitors (tests/cases/sizing_small_block.toml), the space of
# sizing/comparator.space.toml with the bleed and tail lengths of the first cut

# preamplifier
[mos.pair]
wf = [1.0, 8.0]
l = [0.15, 1.0]
nf = [1, 4]

[mos.pair_dummy]
follow = "pair"

# a long diode load leaves the tail no headroom at ss and 1.6 V
[mos.load]
wf = [0.42, 4.0]
l = [0.15, 1.0]

[mos.load_dummy]
follow = "load"

# the bleed mirrors bias_p and the tail mirrors the mirror device, at equal lengths, so their widths set the currents
[mos.bleed]
wf = [0.42, 2.0]
l = 1.0
nf = [1, 4]

[mos.tail]
wf = [1.0, 4.0]
l = 1.0
nf = [1, 8]

# latch
[mos.latch_in]
wf = [0.42, 4.0]
l = [0.15, 1.0]
nf = [1, 4]

[mos.latch_xn]
wf = [0.42, 3.0]
l = [0.15, 0.5]

[mos.latch_xp]
wf = [0.42, 3.0]
l = [0.15, 0.5]

[mos.latch_tail]
wf = [0.42, 4.0]
l = [0.15, 0.5]

# input switches
[mos.sw_n]
wf = [0.42, 4.0]

[mos.sw_p]
wf = [0.42, 6.0]

# auto-zero switches
[mos.az_n]
wf = [0.42, 2.0]
l = [0.15, 0.5]

[mos.az_p]
wf = [0.42, 3.0]
l = [0.15, 0.5]

# band capacitor across dp and dn, 2 um high in the layout
[cap.cband]
l = [2.0, 8.0]

# capacitors, cref equal to cin
[cap.cin]
side = [5.0, 10.0]

[cap.cref]
follow = "cin"

[timing]
t_pre = [10, 40]
