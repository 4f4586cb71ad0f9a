Design review
=============

Two design reviews of the plan came before the first cut was drawn. The first found faults R1 to R8, each with a failing case, and the plan was changed for each one. The second review, read from the plan and the specification, gave cases S1 to S3. Each row below names the test or run that covers it. Where no test or run covers a row yet, the row says so, and ``signoff/pending`` holds a ``release:`` row for the part that will cover it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The MDAC switch SWG, an nfet 0.5/0.15 at 0.9 V with its body at vss, is nearly off at tt and off at ss, so the MDAC does not settle, the Section III hand formula gives a negative resistance and epsilon is near -0.95.
     - high
     - SWG is an nfet 0.42/0.15 to a summing-node common mode of 0.5 V. The stage module refuses a stage whose switches have no positive overdrive, whose network does not settle in the track phase, or whose fin τ exceeds 0.1, at any corner, and stops on a negative or non-finite resistance.
     - ``tests/test_aperture.py``: ``test_switch_without_overdrive_is_refused`` (the stage of this row, ``tests/cases/stage_r1_swg.toml``, refused at tt and ss), ``test_mdac_network_that_does_not_settle_is_refused``, ``test_fin_tau_just_above_the_limit_is_refused``, ``test_overdrive_just_below_zero_is_refused``, ``test_settling_just_short_of_a_thousandth_is_refused``, ``test_negative_or_non_finite_resistance_stops`` and ``test_hand_formula_against_the_operating_point``. The aperture study at three corners (``make study``, in CI), which measured R_SWG at 4.05, 11.22 and 2.24 kΩ at tt, ss and ff at commit 597545b (doc/aperture.rst).
   * - R2
     - The offset budget left out the divider α = Cinf/(Cinf + Crf + Cp) at the summing node, so 2 mV sigma at the node is 4.4 mV at the pins and 3 sigma misses the 10 mV row.
     - high
     - Every offset and noise term is referred to the pins through α. A preamplifier gain of at least 8 at every corner, from the bleed sources, and a latch pair sized for 6 mV sigma give about 5.7 mV at 3 sigma.
     - ``src/shoalfit/offset.py``, the offset model of the sizing search, and ``tests/test_offset_model.py``: ``test_known_latch_offset_comes_back_at_the_pins`` puts 30 mV in series with the gate of the latch input device on dp and compares the simulated trip shift at tt with the shift referred through the preamplifier gain and α, within 20%. It is run on two sizings: at the signed-off sizing the model gives -8.94 mV against -9.25 mV simulated, and at ``tests/cases/sizing_large_output.toml`` -7.88 against -7.45 mV. Before the kick neutralisers it was a listed miss at the signed-off sizing (-11.9 mV simulated against -8.9 mV), as at the first cut (-10.3 against -6.6 mV), because the latch's edge kicked dp and dn (Comparator sizing, Kick of the latch). ``test_factor_of_two_in_the_model_is_caught`` shows at both sizings that a doubled gain or α misses by more than 20%. The search also runs its best candidates over 10 mismatch samples of the offset bench, which do not rely on the model.
   * - R3
     - ``.noise`` in the compare state has no path from the input and no DC path at the summing nodes, so every design fails the noise row.
     - high
     - ``.noise`` runs in the track state on the differential summing node from 1 MHz to 10 GHz and is divided by the pin-to-node gain measured in the same deck. S2 and S3 below change what the bench integrates.
     - ``benches/noise.sp`` (bench ``noise`` in signoff), which runs ``.noise`` in track and in compare and measures α by transient. ``tests/test_noise_bench.py``: ``test_alpha_against_the_capacitor_divider`` (α 0.4172 at tt on the schematic against 0.472 from Cinf/(Cinf + Crf + Cp)). The row is met on the extracted netlist (doc/benches.rst).
   * - R4
     - A decision-time bench that reads a held output sees no edge when a decision repeats, and the hold latch shows the MDAC the previous decision for t_pre.
     - high
     - The outputs return to zero, both low while lat is low. Each bench instance first decides the opposite way at 20 mV, then at 1 mV, and the rising edge of the output that must rise is timed. A wrong decision prints no value.
     - The return-to-zero output stage is in ``cells/comparator.spice.in``, and ``tests/test_latch.py`` runs it through alternating decisions at 1 mV. ``benches/transient.sp`` times each instance's 1 mV decision after an opposite one. ``tests/test_transient_bench.py``: ``test_wrong_output_rising_prints_no_decision_time``.
   * - R5
     - With one auto-zero switch open, every trial of a ±125 mV offset search decides the same way, so the bench printed no value instead of a large offset.
     - high
     - The search spans ±500 mV from an operating point taken at the opposite threshold, and every trial runs a full period.
     - ``benches/offset.sp`` and ``tests/test_offset_bench.py`` (a search that never changes its decision prints no offset). The two ``[[fault]]`` entries in ``signoff/comparator.toml``, both caught by ``spec:offset_3sigma`` (doc/benches.rst). With one auto-zero switch open the trip point moved by 31.7, 67.3 and 30.4 mV at tt, ss and ff in nominal runs of the offset bench on the extracted faulted copy, less than the plan expected but far outside the row.
   * - R6
     - An aperture bound of 0.398 gave the aperture error the whole correction range, which the comparator offset also used.
     - medium
     - The correction range is split into Vref/8 for aperture error, 50 mV for comparator offset, noise and kickback, and 12.5 mV for MDAC offset. The aperture share gives epsilon < 0.199 at fin τ = 0.1.
     - ``tests/test_stage.py``: ``test_paper_bound_is_reproduced_to_three_digits``, ``test_stage_bound_follows_from_the_aperture_share``, ``test_shares_just_past_the_correction_range_fail`` and ``test_shares_just_short_of_the_correction_range_fail``. The study checks the equation (2) error against the 62.5 mV share at every corner (``aperture:share``), and \|ε\| against 0.199 at tt (``aperture:epsilon:tt``), which the first cut missed at +0.294 (``make study`` at commit 18a39e7) and the present cut meets at -0.062 (``make study`` at commit b73e5d7).
   * - R7
     - A kickback figure taken only as the difference of two instances is a few µV on every design, so the row can not fail.
     - medium
     - Kickback is taken on each instance with the MDAC's 1 pF load, at the fall of p1e and as its largest value during p2. The two-instance difference is a second figure.
     - ``benches/transient.sp`` with ``benches/kickback.py`` prints the differential kick on each instance, the single-pin kick and the two-instance difference (``tests/test_kickback.py``). ``test_sampling_kick_on_the_extracted_layout_against_a_planted_clock_coupling`` compares the change of the kick at the sampling instant, with 3 fF planted from p1e_d to a Cinf bottom plate, with the charge that the coupling carries (doc/benches.rst).
   * - R8
     - An nfet auto-zero switch at the summing-node voltage measures about 350 kΩ at ss, so the auto-zero loop settles only to about 5% inside p1e.
     - high
     - The auto-zero switches are transmission gates, and the tool checks at every corner that the loop settles in ten time constants inside p1e.
     - The transmission gates are in ``cells/comparator.spice.in``. The aperture study checks ten time constants inside p1e at every corner (``aperture:autozero``, ``make study``), and took 86.6, 187.6 and 54.4 ns of the 236 ns at tt, ss and ff at commit 18a39e7. ``tests/test_aperture.py``: ``test_autozero_loop_just_past_ten_time_constants_fails``, ``test_preamplifier_impedance_against_a_hand_figure`` and ``test_preamplifier_model_against_the_ac_impedance``. signoff runs the offset bench over 40 samples at tt, ss and ff (row L8). The sizing search checks the same ten time constants for every candidate at every corner (``autozero`` in ``src/shoalfit/comparator.py``, ``tests/test_comparator.py``: ``test_autozero_takes_ten_time_constants_within_p1e`` and ``test_autozero_time_constant_against_the_aperture_deck``).

Cases of the second review
--------------------------

Each case was tried with the shortest simulation that shows it, on the schematic netlist of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - What was found
     - Resolution
     - Covered by
   * - S1
     - A return-to-zero latch with plain inverters on its precharged nodes raises both outputs at 1 mV. The losing output peaked at 1.20 V at ss and 1.06 V at tt. A gated stage of unskewed gates still let the winning output rise through vdd/2 twice at ss. The case held.
     - Each output is a NOR of its own latch node and the inverse of the other node. The NOR has strong nfets and weak series pfets and the inverters have strong pfets and a weak nfet, so an output rises only once its own node is well below the other. At 1 mV the winner rises once at every corner and the loser stays under 17 mV. The decision-time bench must print no value when the losing output leaves a valid low (0.1 vdd) while lat is high, and must time the winning output at its last rising vdd/2 crossing.
     - ``tests/test_latch.py`` (first cut at ss, the unskewed stage and the plain inverters as failing variants). ``benches/transient.sp`` applies the rule, and ``test_wrong_output_rising_prints_no_decision_time`` covers it.
   * - S2
     - The compare-phase noise of the preamplifier is not gated by any row. At tt the first cut shows 4.57 mV rms on the preamplifier outputs with a gain of 9.61, which is 0.48 mV at the summing node and 1.15 mV at the pins with α = 0.414, above the plan's 0.4 mV estimate. Together with the frozen track-state noise this gives about 1.3 mV at the pins. A hand estimate from the operating point (gm of 52.9, 4.96 and 21.1 µS for pair, diode and bleed, γ = 0.7, output resistance 181 kΩ, 120 MHz bandwidth) gives 3.4 mV at the outputs and a gain of 9.6. The case held.
     - The noise bench must print noise.noise_mv as the root sum of squares of the frozen track-state noise and the compare-phase noise, both referred to the pins, and print the two parts as further figures. The first cut is expected to miss the row until the sizing search lowers the compare-phase noise.
     - ``benches/noise.sp`` prints noise_frozen_mv, noise_compare_mv and noise_mv. ``tests/test_noise_bench.py``: ``test_total_is_the_root_sum_of_squares_of_the_parts``, ``test_compare_part_against_the_design_deck`` and ``test_part_that_can_not_be_measured_leaves_no_total``.
   * - S3
     - In track the differential summing-node voltage carries 0.548 mV rms at tt, but the charge that the fall of p1e freezes, referred to the node, is 0.242 mV. At the pins these are 1.32 mV and 0.58 mV, so a figure taken from the node voltage fails a good design. A hand estimate of the frozen part, the square root of 2kT/Ctot with Ctot = 249 fF, gives 0.18 mV, and the auto-zero loop adds the rest. The case held.
     - The noise bench must take as output the differential node charge over the total node capacitance, the node voltage less (Cinf times the Cinf bottom-plate voltage plus Crf times the Crf bottom-plate voltage) over Ctot, and divide it by the measured pin-to-node gain.
     - ``benches/noise.sp`` takes the charge output. ``test_frozen_part_against_kt_over_c`` (0.576 mV against 0.437 mV from the square root of 2kT/Ctot over α, at tt on the schematic).

The figures of S1 come from ``python -m shoalfit.latch --corner ss`` and ``--corner tt`` on the first-cut netlist and on the two variants that ``tests/test_latch.py`` builds. The figures of S2 and S3 come from ``shoalfit sim sim/noise_compare.sp --corner tt --flat`` and ``shoalfit sim sim/noise_track.sp --corner tt``, with α = 0.4145 from ``shoalfit sim sim/gain.sp --corner tt``. These runs use the process corner of the model library only, not the resistor and capacitor corners of the specification.
They were also run without the kit's ngspice setting ``ngbehavior=hsa``, which signoff applies and design runs now apply too. Under it the preamplifier gain of the schematic at tt is 11.0 rather than 9.8, because ``nf`` then divides the total width of the multi-finger pair, tail and bleed devices into fingers.

Cases of the review of the change after the first cut
------------------------------------------------------

The first cut was measured on its extracted netlist, and the plan was changed for what that showed. C1 and C2 come from the measurements, C3 to C7 from a review of the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - What was found
     - Resolution
     - Covered by
   * - C1
     - No bench loaded outp and outn, so offset and decision time were signed off unloaded. An unequal load that shifts the latch trip by 20 mV adds 4.7 mV at the pins.
     - Each output drives any load up to 30 fF (README, Ports). The offset bench runs with 30 fF on outp and then on outn and takes the worse trip shift.
     - ``benches/offset.sp`` and ``test_worse_load_case_is_picked_with_its_sign`` (both orders). In the signoff run of doc/benches.rst the two load cases gave the same trip point in all 40 samples, because the output stage isolates the latch from its load.
   * - C2
     - Kickback read at one instant sees a fraction of the kick, which peaks about 2 ns after p1e starts to fall.
     - The figure is the largest deviation over the window from the start of the fall of p1e to the start of the fall of p1, and over the whole of p2.
     - ``benches/kickback.py``; ``tests/test_kickback.py`` (a peak 2 ns after the edge is caught, one just outside is not, the larger peak wins in both orders, a missing or garbled waveform fails). On the extracted first cut the peak falls 1.6 ns after the edge starts.
   * - C3
     - A single-pin figure fails a good design, because the common-mode kick enters neither differential sample.
     - The row is the differential deviation, and the single-pin deviation is a further figure.
     - ``kickback_mv`` and ``kickback_pin_mv`` of ``benches/transient.sp`` (1.19 and 2.61 mV at tt, 0.96 and 3.39 mV at ff in the sign-off run at e100568, doc/benches.rst).
   * - C4
     - Cband alone can not close the noise row at ss, because the settling-noise product is fixed by gm and α.
     - Cband, the tail current and t_pre are sized together by the search, which checks the settling-noise product.
     - The noise bench takes the compare part at the rise of lat with the preamplifier's own τ (row B2), so the ``noise`` constraint of the search measures the trade between settling and noise at every corner, and a shorter t_pre or a larger Cband shows in it directly. The separate ``settling_noise`` bound counted the shortfall of settling twice and was removed (row T4). The search also checks at every corner that the preamplifier output is within 5% of its final value at the rise of lat (``settling``). ``tests/test_noise_bench.py`` holds the factor against a second method and against a halved and a long t_pre, and ``tests/test_comparator.py``: ``test_settling_time_is_where_the_output_reaches_95_percent``. Cband is in the netlist template and in the search space since row E1.
   * - C5
     - The first cut was expected to miss the noise row at about 1.3 mV.
     - The row stays pending until it is met.
     - ``benches/noise.sp``. The extracted first cut meets the row with the compare part taken at the rise of lat (0.820, 0.872 and 0.764 mV at tt, ss and ff in the sign-off run at e100568), so no row is pending.
   * - C6
     - 30 fF on both outputs is legal and the slowest case for decision time.
     - Decision time and supply run with 30 fF on both outputs.
     - ``benches/transient.sp``; ``test_decision_time_with_30_ff_is_longer_than_unloaded``.
   * - C7
     - Corners taken only from the limits file drop ss at 1.60 V and -40 °C.
     - The stage file names margin corners that gate nothing.
     - ``ss_cold`` in ``stages/stage_1p5b_2msps.toml``, validated by ``tests/test_stage.py`` and run through ``shoalfit sim --stage`` in ``tests/test_spice.py``. Since the search repairs, ``shoalfit size`` holds every candidate that passes tt to the working-order constraints at ss_cold (row T5), and the rows of the specification stay judged at tt, ss and ff only.

Bench repairs at the signed-off first cut
-----------------------------------------

A reading of the benches of the signed-off first cut found the faults below. None of them flipped a row, but each made a figure claim more than it measured. Rows D2, D3, D6 and D8 of the plan's review name the same faults. Every figure comes from the sign-off run at commit e100568 in doc/benches.rst unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1 (D3)
     - The measurement run of the transient bench set both instances' first period at the trip point, not 20 mV on the opposite side. In a run of the bench of c9b7f83 with its outputs written out (``shoalfit sim`` at tt on the schematic), both instances decided outn in period 1, at 268.7 ns, so instance B's 1 mV decision followed a decision of the same side.
     - medium
     - Instance A's first period is at the trip point less 20 mV and instance B's at the trip point plus 20 mV. The deck writes the four outputs, and ``shoalfit.latch.winners`` names the output that decided in each period.
     - ``test_each_decision_at_1_mv_follows_an_opposite_one`` (schematic, tt). In the sign-off run every period of both instances decided as its input calls for, at every corner.
   * - B2 (D2, D8)
     - The noise bench referred the compare part through the settled gain read 235 ns into p2, but the latch decides at the rise of lat, where the extracted first cut is about 85% settled. The compare part was understated by 1.19 at tt and 1.30 at ss, and the figure never grew when t_pre was shortened.
     - medium
     - The bench measures the preamplifier's τ at each corner from its transient and multiplies the settled compare part by sqrt(1 - exp(-2 t_pre/τ))/(1 - exp(-t_pre/τ)). τ, the factor and the settled part are printed. The two instances of the deck now both carry the 1 GΩ holds. The noise row stays met at every corner (0.820, 0.872 and 0.764 mV), so t_pre stays at 20 ns.
     - ``test_factor_against_the_impulse_response_at_t_pre_below_tau`` (second method at t_pre = 10 ns, below τ = 11.4 ns on the extracted layout: 1.675 against the bench's 1.558), ``test_compare_part_grows_by_the_predicted_factor_when_t_pre_is_halved`` and ``test_factor_is_one_at_a_t_pre_far_longer_than_tau``.
   * - B3
     - The clock edges, t_pre, the windows and the read times were written separately in the three benches (259/262 ns against 258/261 ns), in the design decks, in ``src/shoalfit/latch.py`` (``LAT_RISE = 265e-9``), in the search and in the tests. With t_pre = 10 ns the latch reader started at 265 ns and found no decision for an output that rose at 258 ns.
     - medium
     - ``benches/clocks.sp`` holds the timing as ``.param`` lines. Every bench and design deck with clocks includes it, ``shoalfit.clocks`` reads it for the stage model, the latch reader and the tests, and a run can take it with another t_pre, which the sizing search uses. The stage file keeps only ``max_t_pre``.
     - ``tests/test_clocks.py`` (the clock sources of every deck at t_pre of 10 and 40 ns, each limit of the clock file just past and at its edge, garbled files), ``test_bench_follows_t_pre`` (the transient bench at 10 and 40 ns), ``test_reader_follows_t_pre``, ``test_stage_takes_its_clock_edges_from_the_clock_file``.
   * - B4
     - At the rise of p1 the Cinf bottom plates reconnect to the pins and kick them by several millivolts differentially. No figure showed it, and the inputs of the transient bench moved at the same instant, which would have hidden it. With the inputs moved, the bench reads 4.8 mV (A) and 5.2 mV (B) at tt on the schematic (``shoalfit sim benches/transient.sp`` at e100568).
     - low
     - The inputs move two edges after p2 falls, and ``benches/kickback.py`` prints ``kickback_track_mv`` and ``kickback_track_settle_ns``, the time to 0.1 mV. doc/benches.rst says why the row does not take the kick: it has settled long before the next fall of p1e.
     - ``tests/test_kickback.py`` (synthetic kicks with a hand figure of the settling time, both orders, pins still off when p1e falls). 6.82 mV at tt and 10.9 mV at ff, within 0.1 mV after 10 to 16 ns.
   * - B5 (D6)
     - The trip-point searches started at ±500 mV and spent four or five of their 15 transients far outside any offset of a working design.
     - medium
     - Both benches try the edges of a 31.25 mV window around the threshold first, step outward in doubling steps while the edges decide alike, and halve the bracket to 0.05 mV. The offset bench's second load order starts from a 0.5 mV window around the first order's trip point. A search that finds no flip prints no trip point.
     - ``tests/test_offset_bench.py`` (12 and 6 transients inside the window, 13 and 17 at 40 and 200 mV outside, orders that disagree, decisions the wrong way round, the range edges). In sign-off the clean design took 720 transients for 40 samples against 1200 before, and the faults 745 and 769, each sample with a measured trip point. The sign-off run took 9 min 12 s on two cores against 14 min 3 s at c9b7f83.
   * - B6
     - The clean-clone run at cc035be took 49.6 minutes on two cores, ``make test`` alone 21.4 minutes, because pytest ran one test after another.
     - medium
     - ``make test`` runs pytest-xdist with one worker for each core and each test file on one worker, so that the runs a file shares are made once. The tests that read the extracted layout read the extraction of ``make extract``. ``sim/trip.sp`` takes the offset bench's 2 ns step.
     - The clean-clone run of .ci/run under ``taskset -c 0,1`` at commit 05bc808: 22.9 minutes in all, ``make test`` 8.7 minutes and ``make signoff`` 8.9 minutes (README, Tests).
   * - B7
     - ``signoff/pending`` had no row for the MDAC op-amp, which the stage needs and the same tool is to size.
     - low
     - ``release:mdac-opamp`` is listed with its reason.
     - ``signoff/pending``.


Search repairs
--------------

A reading of ``shoalfit size`` found that a resumed study was not the straight run that the documentation promised, that two workers repeated and broke each other's work, that two constraints could not decide what they were meant to, and that most of a candidate's cost bought nothing. Rows D4, D5, D1 and D10 of the plan's review name the same faults. The tests of T1 to T3 were run on the search of commit 39ba612 with the compatibility names they need added to it, and failed there as the rows say.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 (D4)
     - A trial stopped inside its run by Ctrl-C was told FAIL and counted against the budget, and differential evolution scored its point 1e6 for good. A trial left running by a killed worker was never run again, and a study killed in trial 0 never ran the first cut.
     - high
     - An interrupted trial (KeyboardInterrupt, or SIGTERM, which the search turns into an interrupt) is kept as interrupted, counted nowhere and queued again on resume. A trial left running by a worker of this machine whose process has ended is marked interrupted on the next start. Each trial's sampler is seeded from its position, the trial number less the interrupted trials before it, so the resumed study draws what a straight run would. A failed batch of runs or an interrupt kills the candidate's other ngspice processes.
     - ``tests/test_search.py``: ``test_study_interrupted_inside_a_trial_resumes_as_a_straight_run`` (Ctrl-C and SIGTERM inside trial 6, each method) and ``test_trial_left_running_by_a_killed_worker_runs_again`` (SIGKILL inside trial 0 and trial 6, each method). On 39ba612 ten of these twelve cases failed (the two SIGKILL cases of differential evolution passed), and one SIGTERM case killed its pytest worker. ``tests/test_evaluation.py``: ``test_first_failed_run_kills_the_others``, ``test_sigterm_kills_the_runs_and_interrupts_the_search``.
   * - T2 (D4, D10)
     - Two workers on one study repeated 10 of 21 candidates with differential evolution, both queued the start point, and both confirmed the same candidates in one ``trial_N_mismatch`` folder, which each deleted while the other ran in it. The test of two workers asserted unique trial numbers, which Optuna always gives.
     - high
     - Trial numbers are unique, so the samplers of two workers are always seeded apart. A grid point that a lower-numbered trial holds (complete, failed with a reason, running or queued) is not run again, and the trial is kept as a repeat that is not counted. Differential evolution workers claim a worker number and walk from a seed of their own. The MDAC time constants and each confirmation run once per study under a claim in the storage, and every run folder belongs to one trial.
     - ``test_two_workers_never_run_a_candidate_twice`` counts repeated parameter sets, lost or failed trials and run folders over two worker processes, for each method, on SQLite and on PostgreSQL. On 39ba612 it found 4 to 8 repeats for each method on SQLite, and on PostgreSQL for TPE and differential evolution (random search repeated none in that run).
   * - T3
     - The README said that a PostgreSQL URL lets several machines share a study, and nothing tested it.
     - medium
     - ``tests/postgres.sh`` starts a throw-away cluster on a socket in a temporary folder, as ``nobody`` under root. ``.ci/run`` installs PostgreSQL from Debian's packages when it is missing, starts one server for the tests and stops it at the end. psycopg is the driver, and a server that does not start fails the tests.
     - ``tests/test_postgres.py`` and the PostgreSQL cases of ``test_two_workers_never_run_a_candidate_twice``.
   * - T4 (D5)
     - ``settling_noise`` could fail only when ``noise`` or ``settling`` failed, and its violation shrank as 1/t_pre, which pulled the search to long t_pre. The area constraint was the limit less the 20% extraction margin, which extraction does not need, and the first cut sat at it.
     - medium
     - ``settling_noise`` is removed. The area is estimated from an outline model fitted to six layouts that the layout script drew, and is held to the area row less the estimate's largest shortfall below a drawn box with that layout left out of the fit (12.1%, so 1318.6 µm²). With the band-capacitor cut the model takes the longest device row and the band length, and its seven layouts give 18.9%, so 1216.9 µm², below the signed-off cut (doc/sizing.rst, Area estimate).
     - ``tests/test_evaluation.py``: the area tests, with the committed ``sizing/area_drawn.toml`` held against the current estimate. ``tests/test_comparator.py``: ``test_fit_recovers_the_outline_of_its_points``, ``test_outline_is_the_larger_of_the_rows_and_the_capacitor_block``.
   * - T5 (D1)
     - At ss, 1.60 V and -40 °C the first cut's tail leaves saturation and the comparator decides wrongly at 1 mV, and the search did not look there.
     - high
     - Every candidate that passes tt is run at the margin corners of the stage file with the candidate deck and the transient bench, and held to a diode share of 0.1, 50 mV of tail headroom, a correct decision at 1 mV and a trip point within 8 mV of the threshold. A wrong decision is a measured miss, not a failed run.
     - ``tests/test_evaluation.py``: ``test_wrong_decision_at_the_margin_corner_is_a_measured_miss`` and the limits of each working-order constraint.
   * - T6
     - A candidate was nine ngspice runs, about 90 CPU-seconds, whatever its first figures showed, and went on after a run failed. The best candidates were confirmed over mismatch samples even when infeasible.
     - medium
     - The area is checked before any run, tt runs first, and ss, ff and the margin corners run only when every constraint at tt is met. A failed run kills the candidate's other runs. Only feasible candidates are confirmed, and the MDAC time constants run once per study. One pool of runs, ``spice.run_parallel``, serves the aperture study and the search, and t_pre reaches every deck through ``Clocks.with_t_pre`` alone since the bench repairs.
     - ``tests/test_evaluation.py``: the stage tests. The same 30 random candidates ran at 151.8 candidates per hour at 39ba612 and 1543.7 after the repairs, 10.2 times as many, side by side (doc/sizing.rst, Cost per candidate).
   * - T7
     - Tests of the offset model and the constraints computed their expected values with the product's own expressions, and the ε sign test needed a negative time constant.
     - low
     - Each expected value is a typed figure with its hand calculation, or a figure typed from a simulation, tight enough to catch a factor of 2.
     - ``tests/test_offset_model.py`` and ``tests/test_comparator.py``.

Band capacitor, the p1e route and the cold bias
-----------------------------------------------

Measurements of the signed-off first cut found that it met the noise row only through wiring that was not drawn for it, that a clock route kicked the input pins at the sampling instant, and that it stopped working at ss when cold. Rows D1 and the Cband paragraph of the plan's circuit name the same faults. Every figure of the fixes comes from the sign-off run at commit b73e5d7 in ``doc/benches.rst`` or from the runs named in ``doc/first_cut.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The first cut's schematic gave 1.20 mV of noise at tt, above the 1 mV row, because its preamplifier outputs carried only their devices. The extracted layout met the row (0.820 to 0.872 mV) only because its wiring added about 20 fF to each output, which no schematic run and no search candidate saw.
     - medium
     - A 2 by 4 µm MIM capacitor across dp and dn (Cband, ``cband`` in the sizing and the space), drawn in the gap of the capacitor block, and t_pre raised from 20 to 25 ns. The schematic gives 0.725, 0.769 and 0.682 mV at tt, ss and ff, the extracted layout 0.706, 0.749 and 0.647 mV.
     - the noise row of ``signoff run``, ``tests/test_noise_bench.py`` on the rendered and extracted netlists, ``tests/test_layout_labels.py`` and LVS with the capacitor (74 devices).
   * - E2
     - The column of p1e_d ran beside the column of each Cinf bottom plate and coupled 2.8 fF into it. The fall of p1e kicked vinp by 1.64 mV and vinn by 2.52 mV at tt and one pin by 3.39 mV at ff (``kickback_pin_mv``), a load on the MDAC's common-mode budget, while the differential row read 1.19 mV.
     - medium
     - The auto-zero clock columns stand one slot further out, and a grounded metal 3 shield tied to the vss rail of the pair row fills the slot over the whole run of p1e_d. The coupling is 0.40 fF, and ``kickback_pin_mv`` is 1.18, 0.59 and 1.07 mV at tt, ss and ff.
     - ``test_sampling_kick_on_the_extracted_layout_against_a_planted_clock_coupling`` in ``tests/test_transient_bench.py`` (the coupling under 1 fF, the pin kick under 2 mV, and a planted 3 fF moving vinp by 0.58 of its charge bound), and the figures of the sign-off run.
   * - E3 (D1)
     - At ss, 1.60 V and -40 °C the first cut's tail left saturation, the bleed took all of the pair current (diode 0.006 µA) and the extracted comparator tripped 21.6 mV off and decided wrongly at 1 mV. At tt the least diode share over the ten mismatch samples of the short-form search was 0.011, against the search's floor of 0.1. The input and auto-zero transmission gates, at 0.8 to 0.9 V on a 1.6 V supply, also conducted too little for the plates and summing nodes to settle within a period (0.24 µS through the auto-zero gate and 1.3 µS through the input gate in a design run of ``sim/candidate.sp`` at ss_cold with the new bias and the first cut's switches, which tripped 30 mV off).
     - high
     - Short diode loads keep the summing node at 0.81 V at ss_cold, with the tail 66 mV above its saturation voltage. The bleed comes from long pfet mirrors fed by a 2 µA two-unit copy of the ibias diode (``bias_n``), and takes 84% of the half current. The switch nfets and the auto-zero gates are wider. The diode share is 0.137 at ss_cold and at least 0.105 in every one of the ten samples, and the schematic and extracted layout both decide correctly at 1 mV at ss_cold. The preamplifier gain fell from about 11 to 8, and the offset row moved from +6.53 to +7.68 mV of its ±10 mV limit. On the extracted layout the trip point at ss_cold is 25.8 mV off, from the wiring of the bottom plates, which the search's working-order constraint does not allow, and this stays open for the resize.
     - ``tests/test_evaluation.py``: ``test_signed_off_bias_holds_the_diode_share_in_every_mismatch_sample``, ``test_signed_off_bias_keeps_its_working_order_at_ss_cold``, ``test_signed_off_sizing_decides_at_ss_cold_on_its_schematic`` and ``test_first_cut_decides_wrongly_at_ss_cold_on_its_schematic``. ``tests/test_comparator.py``: ``test_diode_share_floor`` on either half. The extracted run at ss_cold is a design run (``doc/first_cut.rst``).

Test repairs
------------

A reading of the tests added since commit c9b7f83 found six that passed with the bug they guard against, and a trip search that took two low outputs for a decision. Each bug below was planted in a copy of the project at commit 1605121, and the repaired test failed on it. The plants were made by a script outside the repository, which replaces one line of the copy and runs the test named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``test_margin_corner_holds_the_working_order_only`` asserted an objective of 8.0 µA, which every corner of the mocked benches printed, so it passed when ``Evaluation.objective`` took the least supply or counted the margin corner.
     - medium
     - The mocked supply is 8 µA at tt, 12 µA at ss and 9 µA at ff, then 9 µA at ss and 12 µA at ff, and 30 µA at ss_cold. The objective must be 12 µA in both orders.
     - The test, which failed with ``min`` in place of ``max`` and with the filter of the specification corners removed.
   * - U2
     - ``test_only_feasible_candidates_are_confirmed_and_the_winner_is_written`` checked only that a winner was printed and a sizing written, so it passed when the last confirmed candidate won.
     - medium
     - The mock's supply rises with t_pre, so the printed and written winner must be the confirmed candidate of 10 ns and 9 µA, of the confirmed 10, 16 and 18 ns.
     - The test, which failed when the last confirmed candidate won.
   * - U3
     - ``test_models_of_the_signed_off_sizing`` was an xfail that was not strict and named no exception, so a crash of the study was reported as the listed miss, a model that came to hold was not reported, and the figures of the miss were never checked. ``signoff/pending`` had no row for it.
     - medium
     - The mark is strict and takes only an ``AssertionError``. ``test_listed_figures_of_the_signed_off_sizing`` holds the step time constant (3.95 ns), its model (4.54 ns) and the summing-node capacitance (261.1 fF) within 3%. ``release:aperture-models:signed-off`` is listed.
     - The two tests. A missing key in the study's figures made both end in an error, models planted to meet both bounds made the listed miss pass, which the strict mark fails, and a summing-node capacitance 10% high failed the figures.
   * - U4
     - ``test_signed_off_bias_holds_the_diode_share_in_every_mismatch_sample`` asserted only the least share, which the nominal netlist already meets (0.160), and read ``build/netlist/comparator.spice``, which is only as new as the last build.
     - medium
     - The ten shares must all differ, and the least must be that of seed 7, 0.105 within 0.003. The netlist is rendered into the test's own folder, as for the run at ss_cold.
     - The test, which failed when the candidate deck ran without its seed.
   * - U5
     - In ``test_known_latch_offset_comes_back_at_the_pins`` the xfail mark came before the sign check, so a shift of the wrong sign at the signed-off sizing ended as the listed miss. ``test_factor_of_two_in_the_model_is_caught`` decides only where the undoubled model holds.
     - low
     - The sign, the simulated shift (-11.9 mV) and the shift through gain and α (-8.9 mV) are checked within 0.5 mV before the strict mark, which takes only an ``AssertionError``. The factor-of-two test runs at ``tests/cases/sizing_large_output.toml`` alone (row R2).
     - The test, which failed when the offset bench printed its shift with the wrong sign.
   * - U6
     - ``test_clock_sources_follow_the_timing`` required only p2 to pulse and skipped a clock held at DC, so it passed with lat held at vdd in the transient bench, although lat is the only clock that t_pre moves.
     - medium
     - p1, p1e and p2 must pulse in every deck with clocks, lat in the four decks that strobe the latch (the transient and offset benches, ``sim/trip.sp`` and ``sim/latch_decision.sp``), and lat must stay low in the others.
     - The test, which failed with ``vlat lat 0 {vdd}`` in the transient bench.
   * - U7
     - The transient bench's trip search decided each trial by comparing outp with outn. With the gate of the latch-tail clock driver xilatd tied to its source, the latch never fires and both outputs stay at 0 V, and the bench of commit 405f87b still printed a trip point of 126.75 mV after 12 transients at tt on the signed-off schematic. ``sim/trip.sp`` compared the outputs in the same way.
     - medium
     - A trial decides only when the winning output is above vdd/2 and the losing one below vdd/10, as in the offset bench. A trial that decides neither way ends the search with no trip point, in the transient bench and in ``sim/trip.sp``.
     - ``test_latch_that_never_fires_prints_no_trip_point`` (the transient bench, which now stops after one transient) and ``test_latch_that_never_fires_prints_no_trip`` (``sim/trip.sp``). The first failed with the search of commit 405f87b.

Drawn candidates
----------------

A review of the plan for the search found that the search could not size the comparator, because it judged candidates by estimates that missed and by a layout script that could not draw most of the space. The plan was changed so that every candidate is drawn, measured and extracted before it is simulated (doc/sizing.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Most of the space could not be drawn and matched. In a copy of the project, 24 random points of the space (seed 1) gave 14 stops of the script on read-back (a latch tail of 0.63 by 0.44 µm, whose cell Magic wrote in 10 nm units without a ``magscale`` line), 9 LVS mismatches (a diode load of 0.26 µm or more with two fingers, drawn as one two-finger cell, read as two extra pfets on vdd, dp and dn) and one length mismatch (``az_n.l`` = 0.255 µm drawn 0.26 µm, because the kit's generator centres the gate on the 5 nm grid). None reached a simulation. The lower ends with 5 µm capacitors and ``tests/cases/sizing_small_block.toml`` stopped on ``no room for a column between channels 0 and 2``. The short form in CI started from that sizing and exited 0 having simulated nothing.
     - high
     - The space steps lengths, finger widths and capacitor sides by 0.01 µm. ``read_cell`` reads a cell without ``magscale`` in 10 nm units. Every gate contact of a diode-connected device is strapped to the drain beside it, because the generator does not join the fingers' gates in poly and the script strapped only the first. The core widens by one column pitch on each side, symmetrically, until the columns fit, at most 40 times. The short form starts from ``sizing/comparator.toml``, and the search exits with an error when no candidate completed its tt step.
     - ``tests/test_layout_space.py`` draws the four corners of the space (every transistor variable at its lower or upper end, with the capacitors at their lower or upper end) and 20 points of a seed-1 sample, each in its own folder, and each must be drawn and match under ``signoff extract``. All 24 pass, so no point is a listed miss. ``test_first_cut_with_5_um_capacitors_is_drawn_and_matches`` draws ``tests/cases/sizing_small_block.toml`` (1290.6 µm²). ``tests/test_space.py``: ``test_rejected[off_step]`` (a bound of 0.155 µm). ``tests/test_size_cli.py``: ``test_search_in_which_no_candidate_reached_the_typical_corner_fails``. The short form in ``.ci/run``.
   * - L3
     - A study resumed after the layout script or a bench changed kept the trials of the old sources. Their failed grid points were never drawn again, and a complete trial's figures could win and be signed off as a layout that was never simulated. Two machines at different commits on one PostgreSQL study mixed the same way.
     - medium
     - A new study records the SHA-256 digest of every file of ``layout/``, the netlist template, the benches and the kickback script, the candidate deck, the clock file, and the signoff configuration with its limits file. A study whose record differs from the checkout, or that has no record, is refused with the names of the changed files.
     - ``tests/test_candidate.py``: ``test_study_is_refused_after_one_bench_line_changed`` changes the title line of a copy of the transient bench and is refused with the file named, ``test_changed_sources_in_both_directions`` names a changed, an added and a removed file, and ``test_digest_covers_the_layout_scripts_template_benches_deck_and_clocks``.
   * - L4
     - ``--write`` copied the winner's sizes but not its t_pre, which signoff's benches read from ``benches/clocks.sp``. On the signed-off cut the decision time at ss is 16.5, 31.0 and 45.9 ns and the noise at ss 0.93, 0.75 and 0.71 mV at t_pre of 10, 25 and 40 ns, so a winner simulated at 39 ns with little noise margin would read about 1.01 mV when signed off at 25 ns.
     - medium
     - ``--write`` sets ``tpre`` in the clock file (``--clocks``, ``benches/clocks.sp`` by default) to the winner's t_pre, leaving every other line, before it replaces the sizing file. A t_pre that the clock timing refuses leaves both files as they were.
     - ``tests/test_size_cli.py``: ``test_write_puts_the_sizes_and_t_pre_of_the_winner_in_both_files`` (a search with stand-in evaluations that writes trial sizes and 10 ns into copies of both files). ``tests/test_clocks.py``: ``test_t_pre_written_into_a_clock_file_keeps_every_other_line``, ``test_t_pre_past_its_limit_leaves_the_clock_file`` and ``test_t_pre_written_into_a_garbled_clock_file_fails``.
   * - L5
     - The script's own box and the LEF give 1419.4 µm² for the signed-off cut, while signoff reports 1428.8 µm² from every GDS layer, because the psdm implant reaches 0.125 µm further. The search's area estimate, fitted to seven drawn layouts, erred by up to 18.9% and held the area to 1216.9 µm², which excluded the signed-off cut.
     - low
     - The area step reads every layer of the trial's GDS with KLayout's Python module and holds it to the row itself, 1500 µm², with no margin. The estimate, its drawn layouts and their tests were removed.
     - ``tests/test_candidate.py``: ``test_area_of_the_signed_off_cut_is_the_figure_of_signoff`` (1428.8 µm² within 0.1 µm² on the hand layout, and 1465.6 µm² since the symmetric layout, drawn in the test's own folder), ``test_area_of_a_missing_layout_fails`` and ``test_area_of_a_garbled_layout_fails``. ``tests/test_evaluation.py``: ``test_area_just_past_the_row_runs_nothing_more`` (1500.01 µm²) and ``test_area_just_inside_the_row_runs_the_steps_in_order`` (1499.99 µm²).
   * - L6
     - On the extracted hand layout with Cband the nominal trip point was 126.3, 129.2 and 125.1 mV at tt, ss and ff and 150.8 mV at ss_cold, against 125.7 mV on the schematic at ss_cold. The Cinf and Crf bottom plates differed from their twins by 2.4 and 1.8 fF, on clock nets among others (bn to lat_b 1.80 fF, bp none; bp to p1e and to p1_b 1.06 fF each, bn none). The search holds the trip at ss_cold within 8 mV, so it would have rejected this cut, and no sizing repairs a routing asymmetry.
     - high
     - The layout mirrors every net about the axis opposite its own twin, gives the plates twists of equal length and mirrored drops, shields the plates from the clock buffers with grounded columns, gives the clocks that reach both halves a column on each side, and splits the band capacitor into two antiparallel halves (doc/layout.rst, Twin nets). ``shoalfit symmetry`` reports the twins' couplings and totals, and the search holds the largest twin coupling difference to a clock net within 0.1 fF on every drawn candidate before any run. On the signed-off cut it is 0.081 fF, the totals agree within 1.53%, and the trip lies within 2 mV of the threshold at tt, ss, ff and ss_cold (124.19, 124.41, 123.95 and 123.40 mV). The balance of the input plates against the reference plates, which the twin limits do not catch, moved the trip at ss_cold to 137.1 mV on an intermediate layout and is printed by the report. At ss_cold the extracted comparator decides 1 mV from its trip after the opposite decision since the switch wells (row L7). 15 of the 24 drawing-test points of the space (three corners and 12 of the 20 samples) and the small block miss the report's limits and are listed misses with their figures.
     - ``tests/test_symmetry.py`` (planted couplings just inside and past 0.1 fF and 2%, the larger difference and imbalance in both orders, the twin of a twin, missing and garbled netlists, the signed-off cut). ``tests/test_evaluation.py``: ``test_clock_coupling_of_the_twins_just_inside_and_past_its_limit``. ``tests/test_trip_extracted.py`` (the trip at four corners and the decision at ss_cold). ``tests/test_layout_space.py``. ``make signoff`` with SIGNOFF PASS on the symmetric layout (doc/layout.rst).
   * - L7
     - At ss, 1.60 V, -40 °C mismatch samples decided up to 137.1 mV from the threshold on a 1 MHz full-scale sine.
     - high
     - Switch pfets in wells on the input pins: no sample out of range.
     - ``tests/test_decisions.py``, ``tests/test_decisions_rc_high.py``.
   * - L8
     - At ff, signoff's 40 offset samples spanned -10.47 to +7.75 mV against ±10 mV.
     - high
     - Kick neutralisers on dp and dn beside a 5 µm latch pair: -7.76 to +4.45 mV at ff.
     - ``spec:offset_3sigma_extremes`` in ``make signoff``.
