Sign-off benches
================

Every row of the specification is measured by a bench in ``benches/`` on the comparator that Magic extracts from the layout. ``signoff run signoff/comparator.toml`` runs the benches at tt, ss and ff, and the offset bench over 40 fixed-seed mismatch samples at tt. Each bench is a plain ngspice deck that instantiates ``comparator`` by name and is fed from ``{vdd}``. Every input and reference pin is driven from an ideal source through 1 kΩ, and vinp and vinn are loaded with the MDAC's 1 pF to ground. The clocks follow the timing of the plan with 1 ns edges, and p1 and p1e are already high at the operating point, so that the input switches are closed when the operating point is solved. lat rises t_pre after p2, and the decks hold the first cut's t_pre of 20 ns in their ``.param tpre`` line, which the sizing search rewrites in its copies of the transient and offset benches. The window in which the transient bench watches the losing output opens 1 ns after lat starts to rise, so it follows t_pre.

Transient bench
---------------

``benches/transient.sp`` runs two instances, A and B, each with 30 fF on both outputs, the heaviest legal load. The trip point is first found on instance A by bisection over ±500 mV to 0.05 mV. Each trial solves the operating point at the opposite threshold (-125 mV) and runs one period at the trial input. A measurement run of three periods follows. Instance A sees the trip point minus 20 mV, then plus 1 mV, then minus 20 mV, and instance B the reverse, so that each decision at 1 mV follows an opposite one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - ``decision_ns``
     - From the rising vdd/2 crossing of p2 in the second period to the last rising vdd/2 crossing of the output that must rise (outp for A, outn for B) before p2 falls, the worse of the two instances. The deck prints no value when the other output rises above vdd/10 while lat is high, or when the output that must rise never does.
   * - ``supply_ua``
     - The average current from vdd over the third period, plus the 1 µA into ibias, the larger of the two instances.
   * - ``kickback_mv``
     - ``benches/kickback.py`` reads the waveforms that the deck writes. The figure is the largest deviation of the differential pin voltage from the differential source voltage, over both instances and all three periods, inside two windows: from the start of the fall of p1e to the start of the fall of p1, and the whole p2 pulse. The windows are found from the clock waveforms (1% of the swing into each edge).
   * - ``kickback_pin_mv``
     - The largest deviation of a single pin from its source in the same windows, for the common-mode budget of the MDAC.
   * - ``kickback_decision_mv``
     - The largest difference between the differential deviations of the two instances in the same windows, which is the part that depends on the decision.

Offset bench
------------

``benches/offset.sp`` finds the trip point by bisection of the differential input over ±500 mV to 0.05 mV (15 trials), with the operating point solved at -125 mV and one full period at the trial input before the outputs are read, just before p2 falls. A trial decides only when the winning output is above vdd/2 and the losing one below vdd/10. The search runs with 30 fF on outp and nothing on outn, then with the loads exchanged. ``offset_mv`` is the trip point less the 125 mV threshold of the worse search, with its sign, and both are printed as further figures. A search in which a trial does not decide, or in which every trial decides the same way, prints no ``offset_mv``. The transient runs use a 2 ns largest step with ``trtol=1``, which moved the trip point by 0.06 mV at tt against a 0.1 ns step, at a quarter of the run time (about 20 s a sample on the extracted netlist).

Noise bench
-----------

``benches/noise.sp`` prints ``noise_mv``, the root sum of squares of two parts that are both referred to the pins. The frozen part is a ``.noise`` analysis in track of the differential summing-node charge over the total node capacitance, integrated from 1 MHz to 10 GHz and divided by α. The compare part is a ``.noise`` analysis in compare of the differential preamplifier output over the same band, divided by the preamplifier gain and by α. α and the gain come from a transient of two instances whose inputs lie 8 mV apart, read at the end of track and at the end of compare, so that the offset left by the fall of p1e cancels. The ratio of Crf to Cinf, which the charge output needs, comes from the charge that a 50 mV step on every pin draws in track, through ammeters in series with the 1 pF loads. In compare the summing nodes have no DC path, so the deck holds each one at its own preamplifier output through a noiseless 1 GΩ. The hold moves the compare part by 2% to 10% against an operating point that leaves the nodes where the junctions of the open switches put them (40 mV to 260 mV away).

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - Input pair at minimum size
     - ``tests/faults/mis_sized_pair.patch`` sets the pair to 0.42/0.15 µm with one finger in the sizing file
     - ``spec:offset_3sigma``, 3 sigma from -69.6 to +70.2 mV
   * - One auto-zero switch open
     - ``tests/faults/az_switch_open.patch`` ties the gates of xazpn to vss and xazpp to vdd, in the netlist template and in the layout, so that LVS still passes
     - ``spec:offset_3sigma``, 3 sigma from -41.4 to +98.9 mV

signoff applies each patch to a copy of the project, rebuilds the netlist and the layout there with ``make all SHOALFIT=shoalfit``, and runs the offset row alone. With one auto-zero switch open, the summing node keeps the level of the operating point, and the other half follows it through the shared tail, so the trip point moves by about 30 mV at tt and 67 mV at ss in a nominal run (``benches/offset.sp`` through ``shoalfit sim`` on the faulted copy), less than the hundreds of millivolts that the plan expected.

Results
-------

``make signoff`` on 2026-12-20 in the work tree whose benches, configuration, netlist and layout were then committed unchanged as 18a39e7 gave SIGNOFF PASS, with every row met and both faults caught. It took 3 min 13 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - supply_ua (µA)
     - 7.73
     - 7.57
     - 7.82
     - 20
   * - decision_ns (ns)
     - 24.98
     - 29.51
     - 23.13
     - 50
   * - kickback_mv (mV)
     - 1.18
     - 0.81
     - 0.98
     - 2
   * - noise_mv (mV)
     - 0.755
     - 0.763
     - 0.724
     - 1
   * - kickback_pin_mv (mV)
     - 2.59
     - 1.81
     - 3.40
     -
   * - kickback_decision_mv (mV)
     - 0.48
     - 0.34
     - 0.61
     -
   * - noise_frozen_mv, noise_compare_mv (mV)
     - 0.589, 0.473
     - 0.576, 0.500
     - 0.589, 0.421
     -
   * - alpha, preamp_gain
     - 0.385, 11.5
     - 0.396, 11.8
     - 0.372, 11.7
     -

The 3-sigma offset over 40 samples at tt spans -5.95 to +6.51 mV (sigma 2.08 mV), inside the ±10 mV row and outside the ±5 mV stretch row. The two load cases gave the same trip point in every sample, because the output stage isolates the latch from its load.

The noise row is met on the extracted netlist, while the schematic reads 1.17 mV at tt under ``signoff sim --schematic``. The wiring of the layout adds about 20 fF to each preamplifier output, 6.6 fF of it between dp and dn, which halves the compare part. The same capacitance slows the preamplifier, whose output at tt is still 2.2% short of its final value 40 ns after p2 rises.

Second opinions
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - supply_ua
     - the tail, bias-branch and ibias currents from the operating point in track of ``sim/bias.sp`` (6.65 µA at tt on the schematic, against 6.95 µA from the bench through ``shoalfit sim``, both in the commit "Supply current of sim/bias.sp counts ibias once")
     - ``test_supply_against_the_branch_currents``
   * - decision_ns
     - 30 fF against no load, and a deck in which the output that must fall rises
     - ``test_decision_time_with_30_ff_is_longer_than_unloaded``, ``test_wrong_output_rising_prints_no_decision_time``
   * - kickback_mv
     - the same deviation inside fixed windows at the bench's clock times, and the charge that the fall of p1e couples into the Cinf bottom plates
     - ``test_kickback_windows_against_fixed_bench_times``, ``test_sampling_kick_on_the_extracted_layout_against_the_clock_coupling``
   * - noise_mv
     - α against Cinf/(Cinf + Crf + Cp), the frozen part against the square root of 2kT/Ctot over α, and the compare part against ``sim/noise_compare.sp``
     - ``tests/test_noise_bench.py``
   * - offset_mv
     - a step of known size in series with one Cinf bottom plate after sampling, which the search must find within 0.2 mV
     - ``test_known_offset_after_sampling_is_found``

The kick at the sampling instant is set by the layout, not by the charge of the auto-zero switches. On the schematic the two devices of each transmission gate nearly cancel, and the largest single-pin deviation is 0.04 mV at tt. On the extracted netlist it is 1.64 mV on vinp and 2.52 mV on vinn, about forty times larger, because p1e_d runs under the Cinf bottom plates. Each plate couples 2.8 fF to p1e_d and 0.5 fF to p1e_b, so the fall of p1e pushes about -4.0 fC into each plate, which would move a 1 pF pin by -4.0 mV if none of it drained through the 1 kΩ source resistor during the edge. The bench reads 0.41 (vinp) and 0.59 (vinn) of that bound, with the same sign. The coupling is common to both plates, so the differential figure stays at 1.18 mV, but the single-pin figure of up to 3.4 mV at ff is a load on the MDAC's common-mode budget.
