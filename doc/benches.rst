Sign-off benches
================

Every row of the specification is measured by a bench in ``benches/`` on the comparator that Magic extracts from the layout. ``signoff run signoff/comparator.toml`` runs the benches at tt, ss and ff, and the offset bench over 40 fixed-seed mismatch samples at each of tt, ss and ff. The 3-sigma offset is -7.13 to +4.32 mV at tt, -7.31 to +4.97 mV at ss and -7.76 to +4.45 mV at ff (mean -1.66 mV, sigma 2.04 mV), within the ±10 mV row (``make signoff`` on the present layout). The faults run the offset row at tt alone. Each bench is a plain ngspice deck that instantiates ``comparator`` by name and is fed from ``{vdd}``. Every input and reference pin is driven from an ideal source through 1 kΩ, and vinp and vinn are loaded with the MDAC's 1 pF to ground. p1 and p1e are already high at the operating point, so that the input switches are closed when the operating point is solved.

Clock timing
------------

Every bench and every design deck in ``sim/`` takes its clock edges from ``benches/clocks.sp``, which holds them as ``.param`` lines and which each deck includes with ``.include benches/clocks.sp``. signoff and ``shoalfit sim`` both read that path from the project's root. ``shoalfit.clocks`` reads the same file for the stage model, the latch reader, the kickback script's tests and the sizing search, which runs each candidate with its own t_pre in place of the file's. Each time is the start of an edge.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Edge
   * - ``period``
     - 500 ns
     - p1 and p1e start to rise one edge before the end of the period
   * - ``edge``
     - 1 ns
     - every clock edge
   * - ``p1e_fall``
     - 237 ns
     - the sampling instant
   * - ``p1_fall``
     - 240 ns
     - the input switches open
   * - ``p2_rise``
     - 245 ns
     - compare starts
   * - ``p2_fall``
     - 490 ns
     - p2 and lat fall
   * - ``tpre``
     - 25 ns
     - lat rises at p2_rise + tpre

A clock file with a missing, unknown, repeated or unreadable parameter, with p1 falling less than an edge after p1e, p2 rising less than an edge after p1, lat rising later than an edge before p2 falls, or p2 falling later than an edge before p1 rises, stops every run that reads it. The stage file keeps only ``max_t_pre``, and its sample rate must give the clock period. Every window and read time of the decks is written from these parameters.

Trip-point search
-----------------

The transient bench (instance A) and the offset bench (each load order) find the trip point with the same search. It first tries the two edges of a window around the threshold. When they decide opposite ways, the window is the bracket. When both decide alike, the search steps outward from the edge on the side of the trip, each step twice as long as the one before, until a trial decides the other way or the ±500 mV range is exhausted. The bracket is then halved until it is 0.05 mV wide or less, and the trip point is its middle. The window is 31.25 mV wide, so a trip inside it costs 12 transients and ends in a bracket of 0.031 mV, the resolution of the old search over the whole range in 15. A trip 40 mV off costs 13 transients, and one 200 mV off costs 17. The second load order of the offset bench starts from a window of 0.5 mV around the first order's trip point, which costs 6 transients where the two orders agree, and steps outward in the same way where they do not. When the first order found no trip point, the second takes the first order's window. A trial decides only when the winning output is above vdd/2 and the losing one below vdd/10 at the end of the period. A search prints no trip point when a trial decides neither way, when both edges decide the wrong way round (the lower edge high), when the range ends without a flip, or when 40 transients pass without a bracket of 0.05 mV. A latch that never fires leaves both outputs low, so its search stops at the first trial. Each search writes its number of transients to the run log (``trip search: N transients`` and ``search SIDE: N transients``).

Transient bench
---------------

``benches/transient.sp`` runs two instances, A and B, each with 30 fF on both outputs, the heaviest legal load. The trip point is first found on instance A by the search above. Each trial solves the operating point at the opposite threshold (-125 mV) and runs one period at the trial input. A measurement run of three periods follows. Instance A sees the trip point minus 20 mV, then plus 1 mV, then minus 20 mV, and instance B the trip point plus 20 mV, minus 1 mV and plus 20 mV, so that each decision at 1 mV follows an opposite one. The inputs move two edges after p2 falls, while the input switches are open, and have settled through 1 kΩ and 1 pF by the time p1 rises. The run ends two edges before the third period, so it holds two rises of p1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - ``decision_ns``
     - From the rising vdd/2 crossing of p2 in the second period to the last rising vdd/2 crossing of the output that must rise (outp for A, outn for B) before p2 falls, the worse of the two instances. The deck prints no value when the other output rises above vdd/10 while lat is high, or when the output that must rise never does.
   * - ``supply_ua``
     - The average current from vdd over the last whole period of the run, from two edges before the second rise of p1, plus the 1 µA into ibias, the larger of the two instances.
   * - ``kickback_mv``
     - ``benches/kickback.py`` reads the waveforms that the deck writes. The figure is the largest deviation of the differential pin voltage from the differential source voltage, over both instances and all three periods, inside two windows: from the start of the fall of p1e to the start of the fall of p1, and the whole p2 pulse. The windows are found from the clock waveforms (1% of the swing into each edge).
   * - ``kickback_pin_mv``
     - The largest deviation of a single pin from its source in the same windows, for the common-mode budget of the MDAC.
   * - ``kickback_decision_mv``
     - The largest difference between the differential deviations of the two instances in the same windows, which is the part that depends on the decision.
   * - ``kickback_track_mv``
     - The largest differential deviation from the start of each rise of p1 to the start of the next fall of p1e, over both instances.
   * - ``kickback_track_settle_ns``
     - The longest time from the start of a rise of p1 until the differential deviation stays within 0.1 mV. The script fails when the pins are still outside 0.1 mV when p1e falls.

The rise of p1 reconnects the Cinf bottom plates, which were shorted together in compare, to their pins, and kicks the pins by several millivolts differentially. The kick is not part of the row, because it has settled long before the next sampling instant: the MDAC and the comparators sample at the fall of p1e, about 237 ns later, and a deviation that has died away by then enters no sample. ``kickback_track_mv`` and ``kickback_track_settle_ns`` are printed so that a stage driver slower than 1 kΩ and 1 pF can be judged against the time to the fall of p1e.

The deck also writes the four outputs, which ``shoalfit.latch`` reads to name the output that decided in each period.

Offset bench
------------

``benches/offset.sp`` finds the trip point by the search above, with the operating point solved at -125 mV and one full period at the trial input before the outputs are read, just before p2 falls. The search runs with 30 fF on outp and nothing on outn, then with the loads exchanged. ``offset_mv`` is the trip point less the 125 mV threshold of the worse search, with its sign, and both are printed as further figures. A search that finds no trip point prints no ``offset_mv``, and the row fails. The transient runs use a 2 ns largest step with ``trtol=1``, which moved the trip point by 0.06 mV at tt against a 0.1 ns step, at a quarter of the run time.

Noise bench
-----------

``benches/noise.sp`` prints ``noise_mv``, the root sum of squares of two parts that are both referred to the pins. The frozen part is a ``.noise`` analysis in track of the differential summing-node charge over the total node capacitance, integrated from 1 MHz to 10 GHz and divided by α. The compare part is a ``.noise`` analysis in compare of the differential preamplifier output over the same band, divided by the preamplifier gain and by α, and taken at the rise of lat as described below. α and the gain come from a transient of two identical instances whose inputs lie 8 mV apart, read at the end of track and 10 ns before p2 falls, so that the offset left by the fall of p1e cancels. The ratio of Crf to Cinf, which the charge output needs, comes from the charge that a 50 mV step on every pin draws in track, through ammeters in series with the 1 pF loads. In compare the summing nodes have no DC path, so the deck holds each one at its own preamplifier output through a noiseless 1 GΩ, on both instances. The hold moves the compare part by 2% to 10% against an operating point that leaves the nodes where the junctions of the open switches put them (40 mV to 260 mV away). lat stays low in this deck, so the preamplifier settles undisturbed.

The latch decides at the rise of lat, t_pre after p2 rises, and the preamplifier starts each compare phase from its auto-zeroed state. By then its output noise power has grown to 1 - exp(-2 t_pre/τ) of the ``.noise`` total, and its signal to 1 - exp(-t_pre/τ) of the settled gain. The compare part is therefore the settled figure times sqrt(1 - exp(-2 t_pre/τ)) / (1 - exp(-t_pre/τ)), which exceeds 1 when the preamplifier has not settled (1.15 at t_pre = 2τ, 1.47 at t_pre = τ). τ is measured at each corner from the same transient, as the time from the start of the rise of p2 until the difference of the two instances' outputs reaches 1 - 1/e of its change from the end of track to the end of compare.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - ``noise_mv``
     - the root sum of squares of the frozen and compare parts
   * - ``noise_frozen_mv``
     - the frozen part
   * - ``noise_compare_mv``
     - the compare part at the rise of lat
   * - ``noise_compare_settled_mv``
     - the compare part of the settled preamplifier, before the factor
   * - ``noise_compare_factor``
     - sqrt(1 - exp(-2 t_pre/τ)) / (1 - exp(-t_pre/τ))
   * - ``preamp_tau_ns``
     - τ
   * - ``alpha``, ``preamp_gain``
     - the pin-to-node gain and the preamplifier gain

The first-order form counts the noise from the rise of p2. The preamplifier is already open from the fall of p1e, 8 ns earlier, so the latch sees slightly more. The second method of ``tests/test_noise_bench.py`` counts from the rise of p2 as the form does, and its figures are given under Second opinions.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - Input pair at minimum size
     - ``tests/faults/mis_sized_pair.patch`` sets the pair to 0.42/0.15 µm with one finger in the sizing file
     - ``spec:offset_3sigma``, 3 sigma from -95.9 to +87.2 mV
   * - One auto-zero switch open
     - ``tests/faults/az_switch_open.patch`` ties the gates of xazpn to vss and xazpp to vdd, in the netlist template and in the layout, so that LVS still passes
     - ``spec:offset_3sigma``, 3 sigma from -218.1 to -153.4 mV

signoff applies each patch to a copy of the project, rebuilds the netlist and the layout there with ``make all SHOALFIT=shoalfit``, and runs the offset row alone. With one auto-zero switch open, the summing node keeps the level of the operating point, and the other half follows it through the shared tail. On the first cut the trip point moved by about 30 mV at tt and 67 mV at ss in a nominal run (``benches/offset.sp`` through ``shoalfit sim`` on the faulted copy), less than the hundreds of millivolts that the plan expected. The figures of the table are those of the sign-off run under Results.

Results
-------

``make signoff`` in the clean-clone run of ``.ci/run`` at commit b73e5d7 on 2026-12-20, limited to two cores with ``taskset -c 0,1``, gave SIGNOFF PASS, with every row met and both faults caught. The last column gives the worst corner of the first cut, signed off at commit e100568 with a t_pre of 20 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - First cut
   * - supply_ua (µA)
     - 9.15
     - 9.01
     - 9.26
     - 20
     - 7.83
   * - decision_ns (ns)
     - 28.88
     - 30.99
     - 27.71
     - 50
     - 29.52
   * - kickback_mv (mV)
     - 0.70
     - 0.45
     - 0.74
     - 2
     - 1.19
   * - noise_mv (mV)
     - 0.706
     - 0.749
     - 0.647
     - 1
     - 0.872
   * - kickback_pin_mv (mV)
     - 1.18
     - 0.59
     - 1.07
     -
     - 3.39
   * - kickback_decision_mv (mV)
     - 1.20
     - 0.89
     - 1.47
     -
     - 0.61
   * - kickback_track_mv (mV)
     - 9.21
     - 4.98
     - 11.99
     -
     - 10.91
   * - kickback_track_settle_ns (ns)
     - 11.75
     - 17.87
     - 9.43
     -
     - 15.92
   * - noise_frozen_mv (mV)
     - 0.558
     - 0.563
     - 0.523
     -
     - 0.593
   * - noise_compare_mv (mV)
     - 0.432
     - 0.493
     - 0.381
     -
     - 0.652
   * - noise_compare_settled_mv (mV)
     - 0.355
     - 0.380
     - 0.342
     -
     - 0.502
   * - preamp_tau_ns (ns)
     - 15.26
     - 18.34
     - 11.24
     -
     - 14.62
   * - noise_compare_factor
     - 1.217
     - 1.299
     - 1.115
     -
     - 1.297
   * - alpha, preamp_gain
     - 0.384, 8.17
     - 0.398, 7.86
     - 0.375, 7.44
     -
     - 0.370, 11.5
   * - trip point of the transient bench (mV)
     - 126.27
     - 129.17
     - 125.14
     -
     -

The 3-sigma offset over 40 samples at tt spans -6.05 to +7.68 mV (mean +0.82 mV, sigma 2.29 mV), inside the ±10 mV row and outside the ±5 mV stretch row. The first cut spanned -5.98 to +6.53 mV. The two load orders gave trip points within 0.016 mV of each other in every sample. In every period of both instances, at every corner, the output that decided is the one that the input level calls for (read from the bench's output waveforms with ``shoalfit.latch.winners``), so each 1 mV decision follows an opposite one. The area is 1428.8 µm² against the 1500 µm² row, where the first cut had 1196.2 µm².

Four rows moved toward their limits, each for a change of this cut. The supply current rose by about 1.4 µA, because the pfet bias branch now carries 2 µA, and the wider switches load the clock buffers more. The offset grew because the bleed keeps a larger share of the half current, so that the diode keeps a tenth of it in every mismatch sample and at ss_cold, which lowers the preamplifier gain from 11.5 to about 8 (``doc/first_cut.rst``). The decision time grew with t_pre, which went from 20 to 25 ns. The area grew with the band capacitor, which widens the gap of the capacitor block, with the shield slots beside the input plates, and with the long bias devices (``doc/layout.rst``). The noise and the kickback rows moved away from their limits.

The noise row is met at every corner with Cband drawn. The compare part is 22% above its settled figure at tt and 30% above at ss, where τ is 18.3 ns against a t_pre of 25 ns. The schematic reads 0.725 mV at tt under ``shoalfit sim benches/noise.sp`` with a τ of 8.3 ns. The wiring of the layout adds about 28 fF to each preamplifier output, 8.6 fF of it between dp and dn. The schematic alone now meets the row, so the extracted figure no longer rests on wiring that was not drawn for it.

The sampling kick on a single pin, the load on the MDAC's common-mode budget, is at most 1.18 mV, against 3.39 mV for the first cut, because the p1e_d column no longer runs beside the column of the Cinf bottom plate (``doc/layout.rst``). The kick that depends on the decision grew from 0.61 to 1.47 mV at ff. It is not part of a row, and its cause was not traced.

The rise of p1 kicks the pins by 9.2 mV differentially at tt and 12.0 mV at ff, and they are back within 0.1 mV 12 ns (tt), 18 ns (ss) and 9 ns (ff) after p1 starts to rise, more than 210 ns before the next sampling instant.

No row is judged at the margin corner ss_cold (ss at 1.60 V and -40 °C). With ``shoalfit sim benches/transient.sp --corner ss_cold --stage stages/stage_1p5b_2msps.toml`` the schematic trips at 124.89 mV and decides at 1 mV in 30.08 ns, and the extracted layout (``--netlist build/extracted/comparator.spice``) trips at 123.40 mV and decides in 35.32 ns. On a 1 MHz full-scale sine no mismatch sample decides outside the correction range, while the offset there has a sigma of 13.3 mV on the extracted layout (Comparator sizing, Bias at ss_cold).

Cost of the trip search
-----------------------

The window of the trip search (above) was measured on the first cut. ``make signoff`` at commit e100568, in a clean clone limited to two cores (``make all``, then ``taskset -c 4,5 signoff run signoff/comparator.toml``), took 9 min 12 s, of which the specification rows took 196 s and the two faults 356 s. The search of the trip point cost the transients below, counted from the run logs of that run and of the same command at commit c9b7f83 (14 min 3 s on two cores, spec rows 308 s, faults 534 s). Every sample of the clean design and of both faults ended with a measured trip point. The trip points of the two searches differ by at most 0.08 mV on the clean design and 0.14 mV on the faults, the order of the 0.06 mV by which the 2 ns time step alone moves a trip point, because a decision within a fraction of a millivolt of the trip point depends on the time steps that the solver takes.

.. list-table::
   :header-rows: 1

   * - Design, 40 samples at tt
     - 3 sigma at c9b7f83 (mV)
     - 3 sigma at e100568 (mV)
     - Transients at c9b7f83
     - Transients at e100568 (first order, second order)
   * - clean
     - -5.95 to +6.51
     - -5.98 to +6.53
     - 1200
     - 720 (12 each, 6 each)
   * - mis_sized_pair
     - -69.60 to +70.23
     - -69.62 to +70.25
     - 1200
     - 745 (12 to 15, mean 12.6; 6 each)
   * - az_switch_open
     - -41.39 to +98.87
     - -41.39 to +98.88
     - 1200
     - 769 (12 to 15, mean 13.2; 6 each)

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
   * - kickback_mv, kickback_pin_mv
     - the same deviation inside fixed windows at the bench's clock times, and the sampling kick on vinp of the extracted layout with a planted 3 fF from p1e_d to the Cinf bottom plate ap, against the charge it couples
     - ``test_kickback_windows_against_fixed_bench_times``, ``test_sampling_kick_on_the_extracted_layout_against_a_planted_clock_coupling``
   * - noise_mv
     - α against Cinf/(Cinf + Crf + Cp), the frozen part against the square root of 2kT/Ctot over α, and the compare part against ``sim/noise_compare.sp``
     - ``tests/test_noise_bench.py``
   * - noise_compare_factor, preamp_tau_ns
     - the impulse response of the extracted layout at tt with t_pre = 12.5 ns, half the clock file's and below τ (15.26 ns), in the test's own runs on the layout of commit b73e5d7: the noise power that a white current into the preamplifier outputs builds up by the rise of lat, as the integral of the squared response to a 0.3 ns pulse of 0.5 µA (Campbell's theorem), over the signal reached by then, read from the step of the same run. The signal share is 0.558 against 0.559 from 1 - exp(-t_pre/τ), and the factor is 1.696 against the bench's 1.605, within the test's 20%. The output noise settles faster than the signal (its power share is 0.895 against 0.806 from the first-order form), so the form reads 5% low there and less at longer t_pre. Halving t_pre raises the compare part by 1.318, the ratio of the two factors. On the first cut at t_pre = 10 ns the impulse response gave 1.675 against 1.558.
     - ``test_factor_against_the_impulse_response_at_t_pre_below_tau``, ``test_compare_part_grows_by_the_predicted_factor_when_t_pre_is_halved``, ``test_factor_is_one_at_a_t_pre_far_longer_than_tau``
   * - kickback_track_mv, kickback_track_settle_ns
     - a synthetic Gaussian kick of 4 mV and 0.5 ns after the rise of p1, which settles to 0.1 mV at 0.5 ns times the root of ln 40 after its peak, the larger kick and the later settling in either order, and pins still off when p1e falls, which must fail
     - ``tests/test_kickback.py``
   * - offset_mv
     - a step of known size in series with one Cinf bottom plate after sampling, which the search must find within 0.2 mV
     - ``test_known_offset_after_sampling_is_found``
   * - the trip-point search
     - trips of a stand-in comparator inside the window (12 and 6 transients), 40 mV and 200 mV outside it in both directions (13 and 17), two load orders that disagree, decisions the wrong way round, and trips just inside and just outside the ±500 mV range, and the transient bench on a comparator whose latch never fires, which must print no trip point
     - ``tests/test_offset_bench.py``, ``test_latch_that_never_fires_prints_no_trip_point``
   * - the decision history
     - the output that decided in each of the three periods of both instances, read from the output waveforms
     - ``test_each_decision_at_1_mv_follows_an_opposite_one``
   * - the clock timing
     - the clock sources of every deck run alone at a t_pre of 10 and 40 ns against the edges of ``benches/clocks.sp``, the transient bench at both, whose decision time moves with t_pre and whose decisions the reader finds, and the latch reader on synthetic outputs
     - ``tests/test_clocks.py``, ``test_bench_follows_t_pre``, ``test_reader_follows_t_pre``

The kick at the sampling instant was set by the layout in the first cut. On its schematic the two devices of each transmission gate nearly cancelled, and the largest single-pin deviation was 0.04 mV at tt. On its extracted netlist it was 1.64 mV on vinp and 2.52 mV on vinn, because the column of p1e_d ran beside the column of each Cinf bottom plate and coupled 2.8 fF into it, so the fall of p1e pushed about -4.0 fC into each plate, which would move a 1 pF pin by -4.0 mV if none of it drained through the 1 kΩ source resistor during the edge. The bench read 0.41 (vinp) and 0.59 (vinn) of that bound. A grounded shield now stands between the two columns, and the extraction gives 0.40 fF from p1e_d and 0.71 fF from p1e_b to each plate. On the extracted layout at tt the largest deviation after the fall of p1e is +0.59 mV on vinp and +1.17 mV on vinn, in the runs of ``test_sampling_kick_on_the_extracted_layout_against_a_planted_clock_coupling`` on the layout of commit b73e5d7. With 3 fF planted from p1e_d to ap alone, the vinp deviation moves by -3.12 mV, 0.58 of the -5.4 mV bound of that charge, and the vinn deviation by 0.03 mV. The couplings that remain bound the clock route's share at about +0.56 mV (0.31 fF net, with p1e_b rising), so most of the 1.17 mV on vinn has another source, which was not traced.
