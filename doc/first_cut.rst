Comparator sizing
=================

The comparator is sized from hand calculations against the budget of the plan and checked by simulation of the schematic netlist. Every size lives in ``sizing/comparator.toml``, which ``shoalfit render`` turns into ``build/netlist/comparator.spice`` and into the Tcl sizes read by the layout script. The first cut was signed off at commit 8b92389. The present cut adds a band-limiting capacitor Cband across the preamplifier outputs, moves the auto-zero clock away from the input capacitors behind a grounded shield (``doc/layout.rst``), and changes the bias so that the preamplifier works at ss, 1.60 V and -40 °C. The sizing search will replace these values.

Circuit
-------

Each side has an input capacitor Cinf and a reference capacitor Crf on its summing node (xp or xn). In track, p1 connects Cinf to its input pin and Crf to the opposite reference pin, and p1e closes a transmission gate from the summing node to the drain of the same pair transistor, so that each half of the preamplifier is diode-connected and its offset is stored. The fall of p1e is the sampling instant. In compare, p2 shorts the two Cinf bottom plates together and the two Crf bottom plates together. The preamplifier is an nfet pair on a tail mirrored five times from ibias, with pfet diode loads and pfet bleed sources that take 2.1 µA from each 2.5 µA half, so the diodes carry about 0.4 µA and the gain is about 8. A MIM capacitor Cband between dp and dn sets the bandwidth of the preamplifier in compare. The latch strobe lat rises 25 ns after p2 (``tpre`` in ``benches/clocks.sp``).

The latch is a StrongARM stage clocked by lat, whose four inner nodes are precharged to vdd while lat is low. Each output is a NOR of its own latch node and the inverse of the other node. The NOR has strong nfets and weak series pfets, and the inverters have strong pfets and a weak nfet, so an output rises only when its own node is well below the other one. Both outputs are low while lat is low. Every clock input drives two local inverters, which give the true and complementary phases.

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
     - 4/0.5, 2
     - 2/0.5, 1
     - 2 µm² of gate area for a lower latch offset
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

On static inputs the schematic and the extracted layout decide correctly 1 mV from their trip points at ss_cold, and so does the first cut's schematic, more slowly:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Trip point (mV)
     - Decision time at 1 mV (ns)
   * - present cut, schematic
     - 124.95
     - 31.98
   * - present cut, extracted layout
     - 123.34
     - 36.60
   * - first cut, schematic (``tests/cases/sizing_first_cut.toml``)
     - 124.53
     - 54.59

The runs are ``shoalfit sim benches/transient.sp --corner ss_cold --stage stages/stage_1p5b_2msps.toml`` on each rendered netlist and on make extract of the present layout.

The input and reference switches are transmission gates that pass signals near 0.9 V on a 1.6 V supply, where at ss_cold neither device is far above its threshold. The two switch pfets of each side stand in an n-well of their own tied to that side's input pin (doc/layout.rst, Switch wells), so that the input pfet has no body bias and the reference pfet at most the input's swing, where a well on vdd gave both 0.7 V. In track a 1 mV differential step on the pins, with the switches held closed, has moved 90% of its charge onto the capacitors 39 ns after the step, against 176 ns with the wells on vdd, where a first-order network with the MDAC's time constant, Cs (R_SWG + R_SWI) = 11.4 ns at ss_cold, takes 26 ns. These are design runs on the schematic with p1 and p1e held high.

``shoalfit decisions build/extracted/comparator.spice`` runs ``sim/sine_decisions.sp``: both comparators of the stage, at +125 and -125 mV, and the MDAC's sampling network of the stage file on one pair of pins, with a 1 MHz full-scale sine whose zero crossings fall 22 to 14 ns before the fall of p1e on alternate slopes, over signoff's mismatch samples 1 to 40 at ss_cold with typical and with high resistors and capacitors. Each decision is judged against the MDAC's own sample. On the extracted layout no sample makes a wrong decision at either corner. ``tests/test_decisions.py`` and ``tests/test_decisions_rc_high.py`` hold the 80 cases.

The bottom-plate shorts are still transmission gates in the vdd well, beside the latch, and at ss_cold they pass only part of the plates' difference before the strobe: at the threshold, 52% of the 125 mV of each pair on the schematic and 42% on the extracted layout, where at tt they pass all of it. The mismatch of the two shorts then sets how much each passes, and so the threshold. The offset bench at ss_cold gives a sigma of 15.3 mV over signoff's samples 1 to 40 on the extracted layout (-45.1 to +35.7 mV) and 14.7 mV over samples 1 to 16 on the schematic, against 2.0 mV at tt on the schematic over samples 1 to 40. No row is judged at ss_cold. With the well of each switch pfet on its own plate the schematic gives 2.3 mV at ss_cold over samples 1 to 16, because the edge of each pfet's gate then lifts its plate, and with it the common mode of the shorts. That takes two wells a side, 1.35 µm more of each switch row on either side, and was not drawn. One well a side on the input plate lifts the input plates alone, and moves the nominal trip of its extracted layout at ss_cold to 101.8 mV. These are design runs of ``benches/offset.sp`` and ``benches/transient.sp`` on copies of the netlist and of the layout.

The wider switches also speed up the comparator's sampling network, and the aperture study now gives ε of -0.073 at tt, inside the bound of 0.199 (``make study`` on this sizing), where the first cut gave +0.294.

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
