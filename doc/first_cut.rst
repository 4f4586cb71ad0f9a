Comparator first cut
====================

The first cut of the comparator is sized from a hand calculation against the budget of the plan and checked by simulation of the schematic netlist. Every size lives in ``sizing/comparator.toml``, which ``shoalfit render`` turns into ``build/netlist/comparator.spice`` and into the Tcl sizes read by the layout script. The sizing search will replace these values.

Circuit
-------

Each side has an input capacitor Cinf and a reference capacitor Crf on its summing node (xp or xn). In track, p1 connects Cinf to its input pin and Crf to the opposite reference pin, and p1e closes a transmission gate from the summing node to the drain of the same pair transistor, so that each half of the preamplifier is diode-connected and its offset is stored. The fall of p1e is the sampling instant. In compare, p2 shorts the two Cinf bottom plates together and the two Crf bottom plates together. The preamplifier is an nfet pair on a tail mirrored five times from ibias, with pfet diode loads and pfet bleed sources that take 2 µA from each 2.4 µA half, so the diodes carry about 0.4 µA and the gain is about 9.

The latch is a StrongARM stage clocked by lat, whose four inner nodes are precharged to vdd while lat is low. Each output is a NOR of its own latch node and the inverse of the other node. The NOR has strong nfets and weak series pfets, and the inverters have strong pfets and a weak nfet, so an output rises only when its own node is well below the other one. Both outputs are low while lat is low. Every clock input drives two local inverters, which give the true and complementary phases.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W/L (µm), fingers
     - Reason
   * - pair
     - xpairp, xpairn
     - 8/0.5, 2
     - 2.4 µA a side near weak inversion for gm, laid out as ABBA
   * - tail, mirror
     - xtail; xbias, xbiasn
     - 10/1, 5; 2/1, 1
     - five units of the ibias diode, 0.075 V of saturation voltage at tt
   * - load
     - xloadp, xloadn
     - 0.5/0.5, 1
     - a short diode keeps the summing node high enough for the tail
   * - bleed, bias_p
     - xbleedp, xbleedn; xbiasp
     - 2/1, 2; 1/1, 1
     - two units of the 1 µA pfet bias branch
   * - latch_in
     - xlinp, xlinn
     - 2/0.5, 1
     - 1 µm² of gate area, for a latch offset near 6 mV sigma
   * - latch_xn, latch_xp
     - cross-coupled pairs
     - 1/0.3, 1
     - longer than minimum to lower their share of the latch offset
   * - sw_n, sw_p
     - input, reference and bottom-plate switches
     - 1/0.15, 2/0.15
     - a few kΩ at mid-rail
   * - az_n, az_p
     - auto-zero transmission gates
     - 0.42/0.15, 0.84/0.15
     - small, to keep charge injection low
   * - cin, cref
     - MIM capacitors
     - 7 by 7
     - 103 fF each, with 2 fF/µm² and 0.19 fF/µm of perimeter

Dummies (pair_dummy, load_dummy), clock inverters and the output stage complete the sizing file.

Schematic results
-----------------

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

After extraction
----------------

The same runs on the netlist that signoff simulates, written by ``signoff extract signoff/comparator.toml comparator`` to ``build/extracted/comparator.spice`` and given to each run with ``--netlist``:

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

Every decision at 1 mV from the threshold was correct and clean at the three corners. The slowest one at ss is the decision for outp, whose overdrive the +0.78 mV of systematic offset reduces to about 0.2 mV. The first layout of this cut had a systematic offset of -8.0 mV at tt and α = 0.343, from clocks coupling unequally into the two halves of the latch, from unequal coupling of the summing node to the Cinf and Crf bottom plates, and from summing-node wiring beside the preamplifier outputs, whose swing multiplies that capacitance by the gain. The present layout mirrors both halves, as ``doc/layout.rst`` describes.

At ss, 1.6 V and -40 °C, outside the corners of the specification, the bleed takes nearly all of the half current. The diode carries 8 nA, the preamplifier gain rises to 77 and the tail drain sits at 0.046 V, below the tail's saturation voltage of 0.063 V (``shoalfit sim sim/bias.sp --corner ss --temp -40 --flat`` and ``sim/noise_compare.sp`` likewise). The sizing search has to hold a floor on the diode current.
