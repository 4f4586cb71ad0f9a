Comparator sizing
=================

The comparator is sized from hand calculations against the budget of the plan and checked by simulation of the schematic netlist. Every size lives in ``sizing/comparator.toml``, which ``shoalfit render`` turns into ``build/netlist/comparator.spice`` and into the Tcl sizes read by the layout script. The first cut was signed off at commit 8b92389. The present cut adds a band-limiting capacitor Cband across the preamplifier outputs, moves the auto-zero clock away from the input capacitors behind a grounded shield (``doc/layout.rst``), and changes the bias so that the preamplifier works at ss, 1.60 V and -40 °C. The sizing search will replace these values.

Circuit
-------

Each side has an input capacitor Cinf and a reference capacitor Crf on its summing node (xp or xn). In track, p1 connects Cinf to its input pin and Crf to the opposite reference pin, and p1e closes a transmission gate from the summing node to the drain of the same pair transistor, so that each half of the preamplifier is diode-connected and its offset is stored. The fall of p1e is the sampling instant. In compare, p2 shorts the two Cinf bottom plates together and the two Crf bottom plates together. The preamplifier is an nfet pair on a tail mirrored five times from ibias, with pfet diode loads and pfet bleed sources that take 2.1 µA from each 2.5 µA half, so the diodes carry about 0.4 µA and the gain is about 8. A MIM capacitor Cband between dp and dn sets the bandwidth of the preamplifier in compare. The latch strobe lat rises 25 ns after p2 (``tpre`` in ``benches/clocks.sp``).

The latch is a StrongARM stage clocked by lat, whose four inner nodes are precharged to vdd while lat is low. Each output is a NOR of its own latch node and the inverse of the other node. The NOR has strong nfets and weak series pfets, and the inverters have strong pfets and a weak nfet, so an output rises only when its own node is well below the other one. Both outputs are low while lat is low. Every clock input drives two local inverters, which give the true and complementary phases.

Beside each input device of the latch stands a kick neutraliser, an nfet with its gate on dp (dn) and its source and drain on lat_d (Kick of the latch).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W/L (µm), fingers
     - First cut
     - Reason
   * - pair
     - xpairp, xpairn
     - 8/0.5, 2
     - 8/0.5, 2
     - 2.5 µA a side near weak inversion for gm, laid out as ABBA
   * - tail, mirror
     - xtail; xbias
     - 20/2, 5; 4/2, 1
     - 10/1, 5; 2/1, 1
     - five units of the ibias diode, four times the gate area of the first cut for the match of tail and bias_n
   * - bias_n
     - xbiasn
     - 8/2, 2
     - 2/1, 1 (the mirror group)
     - 2 µA into the pfet bias branch, two units of the ibias diode
   * - load
     - xloadp, xloadn
     - 4/0.15, 2
     - 0.5/0.5, 1
     - a short wide diode keeps the summing node high enough for the tail at ss_cold
   * - bleed, bias_p
     - xbleedp, xbleedn; xbiasp
     - 2.1/4, 2; 2/4, 2
     - 2/1, 2; 1/1, 1
     - 1.05 units of the 2 µA pfet bias branch a side, long devices in strong inversion for a close match to the tail
   * - latch_in
     - xlinp, xlinn
     - 5/0.5, 2
     - 2/0.5, 1
     - 2.5 µm² of gate area for a lower latch offset (Kick of the latch)
   * - latch_neut
     - xlnup, xlnun
     - 3/0.15, 1
     - none
     - a channel that the rise of lat_d empties while the latch pair's fills, the 3 µm height of the switch row (Kick of the latch)
   * - latch_xn, latch_xp
     - cross-coupled pairs
     - 2/0.5, 1
     - 1/0.3, 1
     - longer and wider than minimum to lower their share of the latch offset
   * - sw_n, sw_p
     - input, reference and bottom-plate switches
     - 3/0.15, 2/0.15
     - 1/0.15, 2/0.15
     - a wider nfet for the bottom plates at ss_cold; the pfets of the input and reference switches stand in wells on the input pins (Bias at ss_cold)
   * - az_n, az_p
     - auto-zero transmission gates
     - 2/0.15, 2/0.15
     - 0.42/0.15, 0.84/0.15
     - wider than the first cut's for the auto-zero loop at ss_cold
   * - cin, cref
     - MIM capacitors
     - 7 by 7
     - 7 by 7
     - 103 fF each, with 2 fF/µm² and 0.19 fF/µm of perimeter
   * - cband
     - xcband, from dp to dn
     - 2 by 4
     - none
     - 18.3 fF, the least that holds the schematic noise within 0.8 mV at every corner (below)

Dummies (pair_dummy, load_dummy), clock inverters and the output stage complete the sizing file.

Band capacitor
--------------

Cband is one cap_mim_m3_1 from dp to dn rather than one from each output to vss. For the differential noise and settling, a capacitor C between the outputs loads each half with 2C, twice what the same capacitor does from one output to vss, so one such capacitor does the work of two grounded ones of twice its size, and it leaves the common mode of the outputs as fast as before. Its bottom plate adds its own parasitic to one side only. In the layout that plate lies over the load row, and the extraction gives dn 1.0 fF more to pbias and 0.5 fF more to vss than dp. The auto-zero stores the static part of such an imbalance. The capacitor stands in the gap between the two upper sampling capacitors (``doc/layout.rst``), so the pair row keeps its symmetric wiring.

The compare part of the noise falls as the output capacitance grows while the preamplifier slows, so Cband and t_pre were chosen together on the schematic. The new bias lowers the preamplifier gain from about 11 to 8, which raises the compare part, so t_pre was raised from 20 to 25 ns, which the decision-time row can take (31.0 ns at ss after extraction). At 25 ns a Cband of 2 by 3 µm gave 0.796 mV at ss in a design run of the search's evaluation (``comparator.evaluate`` with ``cband.l`` of 3 µm), and 2 by 4 µm gives 0.769 mV. The figures below are of the noise bench, ``shoalfit sim benches/noise.sp --corner CORNER`` on the rendered netlist and the same bench in the sign-off run of ``doc/benches.rst`` on the extracted one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - noise_mv, schematic (mV)
     - 0.725
     - 0.769
     - 0.682
   * - noise_mv, extracted (mV)
     - 0.706
     - 0.749
     - 0.647
   * - preamp_tau_ns, schematic (ns)
     - 8.32
     - 10.05
     - 5.61
   * - preamp_tau_ns, extracted (ns)
     - 15.26
     - 18.34
     - 11.24
   * - noise_compare_factor, schematic
     - 1.051
     - 1.087
     - 1.012
   * - noise_compare_factor, extracted
     - 1.217
     - 1.299
     - 1.115
   * - preamp_gain, schematic
     - 8.02
     - 7.54
     - 7.52
   * - alpha, schematic
     - 0.419
     - 0.431
     - 0.408

The wiring of the layout adds 27.6 fF to dp and 28.9 fF to dn, 8.6 fF of it between them, so the extracted preamplifier settles about twice as slowly as the schematic one. The settled compare part falls by about as much as the factor grows, and the extracted noise stays slightly below the schematic figure. On the schematic the preamplifier output reaches 94.8% of its final value at the rise of lat at tt and 91.6% at ss (``settled_fraction`` of ``sim/candidate.sp`` in the same evaluation), short of the 95% that the search asks for. The noise bench takes the shortfall into account through its factor, and the decision-time row is met.

Bias at ss_cold
---------------

At ss, 1.60 V and -40 °C (``ss_cold``, a margin corner of the stage file) the first cut failed in two ways. Its long diode loads left the tail out of saturation, so the bleed took the whole half current, and its input and auto-zero switches, transmission gates at 0.8 to 0.9 V with a 1.6 V supply, conducted so little that the bottom plates and the summing nodes did not settle within a period. With a bias close to the present one and the first cut's switches, a design run of the transient bench at ss_cold on the schematic tripped 30 mV from the threshold and decided wrongly at 1 mV, and with the present switches it trips 0.7 mV from it.

The present bias keeps the summing node higher with short diode loads (0.15 µm), leaves the bleed at about 84% of the half current, and takes the bleed from long pfet mirrors in strong inversion (L = 4 µm) fed by 2 µA from a two-unit copy of the ibias diode, so that the ratio of bleed to tail holds over temperature and over mismatch. The switch nfets and the auto-zero gates are wider than in the first cut (table above).

Operating point in track, ``shoalfit sim sim/bias.sp --flat`` at each corner (ss_cold with ``--stage stages/stage_1p5b_2msps.toml``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
   * - summing node (V)
     - 1.231
     - 1.152
     - 1.287
     - 0.813
   * - tail drain voltage and its saturation voltage (V)
     - 0.531, 0.073
     - 0.492, 0.091
     - 0.553, 0.057
     - 0.125, 0.059
   * - tail current (µA)
     - 4.96
     - 5.03
     - 4.85
     - 4.62
   * - diode and bleed current of one half (µA)
     - 0.396, 2.084
     - 0.431, 2.086
     - 0.363, 2.061
     - 0.316, 1.993
   * - diode share of the half current
     - 0.160
     - 0.171
     - 0.150
     - 0.137
   * - static supply current, ibias included (µA)
     - 7.94
     - 8.01
     - 7.81
     - 7.51

Over the ten fixed-seed mismatch samples that the sizing search confirms with (``sim/candidate.sp`` at tt with seeds 1 to 10), the least diode share of either half is 0.105, in sample 7, against the search's floor of 0.1. The first cut's least share in the short form of the search was 0.011. ``tests/test_evaluation.py`` holds the floor over the same samples and the working order at ss_cold.

On static inputs the schematic and the extracted layout decide correctly 1 mV from their trip points at ss_cold, and so does the first cut's schematic with the kick neutralisers of the present cut, which its case file now holds (54.59 ns without them):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Trip point (mV)
     - Decision time at 1 mV (ns)
   * - present cut, schematic
     - 124.89
     - 30.08
   * - present cut, extracted layout
     - 123.40
     - 35.32
   * - first cut, schematic (``tests/cases/sizing_first_cut.toml``)
     - 124.22
     - 30.56

The runs are ``shoalfit sim benches/transient.sp --corner ss_cold --stage stages/stage_1p5b_2msps.toml`` on each rendered netlist and on make extract of the present layout.

The input and reference switches are transmission gates that pass signals near 0.9 V on a 1.6 V supply, where at ss_cold neither device is far above its threshold. The two switch pfets of each side stand in an n-well of their own tied to that side's input pin (doc/layout.rst, Switch wells), so that the input pfet has no body bias and the reference pfet at most the input's swing, where a well on vdd gave both 0.7 V. In track a 1 mV differential step on the pins, with the switches held closed, has moved 90% of its charge onto the capacitors 39 ns after the step, against 176 ns with the wells on vdd, where a first-order network with the MDAC's time constant, Cs (R_SWG + R_SWI) = 11.4 ns at ss_cold, takes 26 ns. These are design runs on the schematic with p1 and p1e held high.

``shoalfit decisions build/extracted/comparator.spice`` runs ``sim/sine_decisions.sp``: both comparators of the stage, at +125 and -125 mV, and the MDAC's sampling network of the stage file on one pair of pins, with a 1 MHz full-scale sine whose zero crossings fall 22 to 14 ns before the fall of p1e on alternate slopes, over signoff's mismatch samples 1 to 40 at ss_cold with typical and with high resistors and capacitors. Each decision is judged against the MDAC's own sample. On the extracted layout no sample makes a wrong decision at either corner. ``tests/test_decisions.py`` and ``tests/test_decisions_rc_high.py`` hold the 80 cases.

The bottom-plate shorts are still transmission gates in the vdd well, beside the latch, and at ss_cold they pass only part of the plates' difference before the strobe: at the threshold, 52% of the 125 mV of each pair on the schematic and 42% on the extracted layout, where at tt they pass all of it. The mismatch of the two shorts then sets how much each passes, and so the threshold. The offset bench at ss_cold gives a sigma of 13.3 mV over the kit's mismatch seeds 1 to 40 on the extracted layout (-33.8 to +27.6 mV, 15.5 mV and -45.1 to +35.7 mV on the layout before the kick neutralisers, in the same design runs), where signoff's samples at tt give 1.9 mV. On the schematic before the neutralisers it gave 14.7 mV over samples 1 to 16. No row is judged at ss_cold. With the well of each switch pfet on its own plate the schematic gives 2.3 mV at ss_cold over samples 1 to 16, because the edge of each pfet's gate then lifts its plate, and with it the common mode of the shorts. That takes two wells a side, 1.35 µm more of each switch row on either side, and was not drawn. One well a side on the input plate lifts the input plates alone, and moves the nominal trip of its extracted layout at ss_cold to 101.8 mV. These are design runs of ``benches/offset.sp`` and ``benches/transient.sp`` on copies of the netlist and of the layout.

The wider switches also speed up the comparator's sampling network, and the aperture study now gives ε of -0.073 at tt, inside the bound of 0.199 (``make study`` on this sizing), where the first cut gave +0.294.

Kick of the latch
-----------------

While lat is low the latch's tail node lt floats up to about 0.9 V, a threshold below dp and dn, and the channels of the latch pair are empty. When lat_d rises, lt falls to ground within a nanosecond and the pair's channels fill from their gates, which pulls dp and dn down together: on the schematic at ff without the neutralisers dp fell from 1.287 to 1.007 V, and on the extracted layout by 164 mV. The diode loads pull the two outputs back in strong inversion, where the Vt mismatch of the short loads (7.6 mV sigma each) sets how fast each side recovers while the latch decides. The auto-zero stores none of it. Over one sigma of the kit's mismatch on one device at a time (a source in series with its gate, design runs of ``benches/offset.sp`` at ff on the schematic), the loads gave 39% of the offset variance and the latch pair 44%, for a root sum of 2.86 mV.

Each neutraliser is an nfet whose gate is dp (dn) and whose source and drain are lat_d. While lat_d is low its channel is full; the rise of lat_d empties it and pushes the charge of its gate back onto dp, while the latch pair's channel fills. On the extracted layout at ff, with the 5 µm latch pair of the present cut (below), dp now rises by 97 mV and then falls by 141 mV below its level before the edge. The neutraliser is 3 by 0.15 µm, the height of the switch row, and stands between the latch pair and the latch tail; in design runs with the 4 µm latch pair a 4 µm neutraliser lowered the root sum of the sensitivities at ff on the extracted layout only from 2.29 to 2.26 mV, and its taller finger made the block 1503.5 µm². In track its channel adds 3.3 fF to each summing node through the closed auto-zero switch (the aperture study at tt: 260.3 fF against 257.0 fF).

The offset of the offset bench over signoff's samples 1 to 40, 3 sigma about the mean (``make signoff`` on the extracted layouts, ``signoff sim signoff/comparator.toml offset --corner CORNER --samples 40 --schematic`` on the schematics):

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - schematic, without neutralisers (commit bcaf0dc)
     - -6.22 to +5.86 (sigma 2.01)
     - -6.06 to +5.92 (sigma 2.00)
     - -7.23 to +6.90 (sigma 2.36)
   * - schematic, with neutralisers and the 4 µm latch pair
     - -4.47 to +3.98 (sigma 1.41)
     - -4.84 to +4.53 (sigma 1.56)
     - -4.66 to +4.22 (sigma 1.48)
   * - schematic, with neutralisers and the 5 µm latch pair (present)
     - -4.14 to +3.63 (sigma 1.29)
     - -4.42 to +4.12 (sigma 1.42)
     - -4.41 to +3.92 (sigma 1.39)
   * - extracted layout, without neutralisers (commit bcaf0dc)
     - -9.27 to +6.74 (sigma 2.67)
     - -9.33 to +6.97 (sigma 2.72)
     - -10.47 to +7.75 (sigma 3.04)
   * - extracted layout, with neutralisers and the 4 µm latch pair
     - -7.74 to +4.85 (sigma 2.10)
     - -8.02 to +5.58 (sigma 2.27)
     - -8.37 to +4.99 (sigma 2.23)
   * - extracted layout, with neutralisers and the 5 µm latch pair (present)
     - -7.13 to +4.32 (sigma 1.91)
     - -7.31 to +4.97 (sigma 2.05)
     - -7.76 to +4.45 (sigma 2.04)

With the kick neutralised, the latch pair's own mismatch gave the largest term on the extracted layout at ff, 1.19 mV a device for its 2.8 mV sigma at 4 µm, so the pair was widened to 5 µm in two fingers of 2.5 µm (2.5 mV sigma), which the switch row holds without growing. A wider pair lowers the offset further but loads the summing node in track through the closed auto-zero switch, whose excess over the two capacitors is a listed miss of the aperture models (Stage model and aperture study, Results): 52.5 fF before the neutralisers, 55.8 fF with them, 56.6 fF with the 5 µm pair and 57.5 fF with a 6 µm pair (the aperture study at tt on each rendered netlist). Over signoff's samples 1 to 240 at ff on the extracted layout (``signoff sim signoff/comparator.toml offset --corner ff --samples 240``), each set of 40 taken in order:

.. list-table::
   :header-rows: 1

   * - Layout
     - Sigma (mV)
     - 3 sigma about the mean (mV)
     - Sets of 40 outside ±10 mV
     - Worst set (mV)
   * - without neutralisers (commit bcaf0dc)
     - 2.70
     - -9.50 to +6.68
     - 3 of 6
     - -11.04
   * - neutralisers, 4 µm latch pair
     - 2.53
     - -8.72 to +6.43
     - 1 of 6
     - -10.05
   * - neutralisers, 5 µm latch pair (present)
     - 2.34
     - -8.15 to +5.86
     - none
     - -9.46
   * - neutralisers, 6 µm latch pair
     - 2.23
     - -7.83 to +5.52
     - none
     - -9.12


First cut at 8b92389
--------------------

The figures of this section are of the first cut, whose sizes are the "First cut" column above, without Cband. ``tests/cases/sizing_first_cut.toml`` holds the same sizes with a 2 by 2 µm Cband, for the tests that compare the candidate deck and the aperture models with figures typed from it.

The figures below are from the schematic netlist, at the process corners of the model library with the supply and temperature of each corner. The static supply current was first given as 7.76, 7.83 and 7.78 µA, from a version of ``sim/bias.sp`` that drew ibias from vdd and then added it again. The figures in the table come from the corrected deck with the kit's ngspice settings, run in the commit "Supply current of sim/bias.sp counts ibias once". The other rows were run before those settings were applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - summing node in track (V)
     - 0.852
     - 0.753
     - 0.903
     - ``shoalfit sim sim/bias.sp --flat``
   * - tail drain voltage (V) and its saturation voltage (V)
     - 0.217, 0.075
     - 0.162, 0.093
     - 0.234, 0.060
     - ``shoalfit sim sim/bias.sp --flat``
   * - tail, diode and bleed current (µA)
     - 4.75, 0.36, 2.01
     - 4.82, 0.38, 2.03
     - 4.76, 0.41, 1.97
     - ``shoalfit sim sim/bias.sp --flat``
   * - static supply current in track, ibias included (µA)
     - 6.65
     - 6.72
     - 6.47
     - ``shoalfit sim sim/bias.sp --flat``, see below
   * - preamplifier gain
     - 9.61
     - 9.17
     - 8.54
     - ``shoalfit sim sim/noise_compare.sp --flat``
   * - pin-to-node gain α
     - 0.414
     - 0.420
     - 0.416
     - ``shoalfit sim sim/gain.sp``
   * - decision time at 1 mV, from the rise of p2 (ns)
     - 21.8
     - 23.9
     - 22.4
     - ``python -m shoalfit.latch``
   * - trip point less the 125 mV threshold (mV)
     - -0.14
     - 0.02
     - 0.02
     - ``shoalfit sim sim/trip.sp``
   * - frozen track-state noise at the summing node (µV rms)
     - 242
     - 252
     - 218
     - ``shoalfit sim sim/noise_track.sp``
   * - compare-phase noise at the preamplifier outputs (µV rms)
     - 4574
     - 5044
     - 3726
     - ``shoalfit sim sim/noise_compare.sp --flat``

Each run takes ``--corner`` and writes its folder under ``build/sim/``. The trip point has a resolution of 0.03 mV. The noise figures of ``sim/noise_track.sp`` take α = 0.4145 and Cinf = Crf = 103 fF as parameters. Referred to the pins, the frozen noise is 0.58 mV at tt and the compare-phase noise 1.15 mV, so the noise row is expected to fail once the noise bench adds both parts, as design review case S2 describes.

The same runs on the netlist that signoff simulated for the first cut, written by ``signoff extract signoff/comparator.toml comparator`` to ``build/extracted/comparator.spice`` and given to each run with ``--netlist``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - pin-to-node gain α
     - 0.406
     - 0.409
     - 0.402
     - ``shoalfit sim sim/gain.sp``
   * - trip point less the 125 mV threshold (mV)
     - -0.26
     - +0.78
     - -0.66
     - ``shoalfit sim sim/trip.sp``
   * - slowest decision at 1 mV, from the rise of p2 (ns)
     - 24.5
     - 30.3
     - 23.2
     - ``python -m shoalfit.latch``

Every decision at 1 mV from the threshold was correct and clean at the three corners. The slowest one at ss is the decision for outp, whose overdrive the +0.78 mV of systematic offset reduces to about 0.2 mV. The first layout of this cut had a systematic offset of -8.0 mV at tt and α = 0.343, from clocks coupling unequally into the two halves of the latch, from unequal coupling of the summing node to the Cinf and Crf bottom plates, and from summing-node wiring beside the preamplifier outputs, whose swing multiplies that capacitance by the gain. The layout since mirrors both halves, as ``doc/layout.rst`` describes.

At ss, 1.6 V and -40 °C, outside the corners of the specification, the bleed takes nearly all of the half current. The diode carries 8 nA, the preamplifier gain rises to 77 and the tail drain sits at 0.046 V, below the tail's saturation voltage of 0.063 V (``shoalfit sim sim/bias.sp --corner ss --temp -40 --flat`` and ``sim/noise_compare.sp`` likewise). The bias of the present cut, above, keeps the diode share at 0.137 there.
