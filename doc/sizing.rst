Sizing search
=============

``shoalfit size`` sizes the comparator for a stage. It draws the sizes of the variables in ``sizing/comparator.space.toml``, keeps every other size of ``sizing/comparator.toml``, renders the candidate's netlist from ``cells/comparator.spice.in`` and simulates it on the schematic at the three corners of ``signoff/comparator.limits.toml``. A candidate is feasible when it meets every binding row of the specification less a 20% margin, so that extraction has room, and every constraint that the stage and the paper's equations put on the comparator. The best feasible candidates are then run over 10 fixed-seed mismatch samples of the offset bench. The tool never judges sign-off, which ``signoff run`` does on the extracted layout.

::

    shoalfit size stages/stage_1p5b_2msps.toml

Search space
------------

The space file names groups of the sizing file. A transistor group takes ``wf`` (finger width), ``l`` and ``nf``, and a capacitor group ``side`` (w = l) or ``w`` and ``l``, each as a range ``[low, high]`` or as a number that fixes it. A key that is left out keeps the sizing file's value. ``follow = "OTHER"`` makes a group follow another: a dummy takes the finger width and length of its device and keeps its own finger count, and ``cref`` takes the size of ``cin``, because the reference capacitor must equal the input capacitor for the threshold to be ``refp - refn``. ``[timing] t_pre`` is given in whole nanoseconds. Finger widths, lengths and capacitor sides step by 0.01 µm. The kit's device generator centres each gate on the 5 nm grid and draws a length that is an odd multiple of 5 nm one grid step longer (``az_n.l`` = 0.255 µm is drawn 0.26 µm), which the LVS match refuses, so the space holds no such point. A bound off the 0.01 µm step stops the tool with its key.

.. list-table::
   :header-rows: 1

   * - Group
     - Finger width (µm)
     - Length (µm)
     - Fingers
   * - pair (pair_dummy follows)
     - 1 to 8
     - 0.15 to 1
     - 1 to 4
   * - load (load_dummy follows)
     - 0.42 to 4
     - 0.15 to 1
     - 1
   * - bleed
     - 0.42 to 2
     - 4
     - 1 to 4
   * - tail
     - 1 to 4
     - 2
     - 1 to 8
   * - latch_in
     - 0.42 to 4
     - 0.15 to 1
     - 1 to 4
   * - latch_xn, latch_xp
     - 0.42 to 3
     - 0.15 to 0.5
     - 1
   * - latch_tail
     - 0.42 to 4
     - 0.15 to 0.5
     - 1
   * - sw_n, sw_p
     - 0.42 to 4, 0.42 to 6
     - 0.15
     - 1
   * - az_n, az_p
     - 0.42 to 2, 0.42 to 3
     - 0.15 to 0.5
     - 1
   * - cin (cref follows)
     - side 5 to 10
     -
     -
   * - cband
     - 2
     - 2 to 8
     -
   * - t_pre
     - 10 to 40 ns
     -
     -

The bleed and the tail keep the 4 µm and 2 µm lengths of the devices they mirror (bias_p, and mirror and bias_n, which are not searched), so their widths alone set the bleed and tail currents. The diode loads are at most 1 µm long, because a longer diode at ss and 1.6 V leaves the tail out of saturation. The clock buffers, the output stage and the kick neutralisers (``latch_neut``, 3 by 0.15 µm) keep their sizes. An unknown group or key, a group of the wrong kind, a follow that names a missing group or loops, a range that is garbled, reversed or off the grid, a range past the device limits of the sizing rules (finger width 0.42 µm, length 0.15 µm, capacitor side 2 to 30 µm, at least one finger), and a t_pre above the stage's 40 ns stop the tool with a message that names the file and the key.

Cband, the band capacitor across dp and dn, is searched by its length (``[cap.cband] l``) from 2 to 8 µm at the 2 µm width of the sizing file. The layout turns it across the gap of the capacitor block, which widens with its length (doc/layout.rst).

Evaluation of a candidate
-------------------------

Each candidate is evaluated in its own trial folder, ``build/study/STUDY/trial_N/``, which stands for the project's root. It holds the candidate's ``build/`` folder, a link ``layout`` to the project's layout scripts and a copy of ``signoff/comparator.toml`` and the limits file that it includes, so the layout script and ``signoff extract`` run there as they run in the project. Two candidates drawn at once in two folders write no common file. The steps run in this order, in ``src/shoalfit/candidate.py``, and each runs only when the steps before it passed:

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - What it decides
   * - render
     - ``build/netlist/comparator.spice`` and ``build/sizing/comparator.tcl`` from the candidate's sizing
     - the sizing rules of the kit
   * - draw
     - ``layout/comparator.tcl`` in Magic, which writes ``build/gds/comparator.gds``
     - a sizing that the script can not draw is infeasible, with the script's message as its reason
   * - area
     - KLayout's reading of the GDS (its Python module), the bounding box of every layer of the top cell
     - the area row itself, 1500 µm², with no margin
   * - extract
     - ``signoff extract signoff/comparator.toml comparator`` in the trial folder, which also runs the LVS match, and the symmetry report of the extracted netlist (doc/layout.rst)
     - a layout that does not match its netlist is infeasible, with the match's message as its reason, and a layout whose twins differ by more than 0.1 fF in their coupling to a clock net runs nothing more
   * - simulate, tt
     - the three decks below at tt
     - every constraint at tt
   * - simulate, other corners
     - the three decks at ss and ff, and the candidate deck and the transient bench at each margin corner of the stage file (ss_cold)
     - every constraint at ss and ff, and the working order at the margin corners

The area is the figure that signoff reports (``comparator.area_um2``), 1465.6 µm² for the signed-off cut on the symmetric layout. On the hand layout before it, signoff reported 1428.8 µm² where the script's own printed box and the LEF gave 1419.4 µm², because the psdm implant reaches 0.125 µm further. Extraction does not change it, so it is held before the extraction and needs no guard band. The area estimate of the earlier search, fitted to seven drawn layouts, erred by up to 18.9% with a layout left out of the fit and held the area to 1216.9 µm², below the signed-off cut, so it was removed together with its drawn layouts (``sizing/area_drawn.py``, ``sizing/area_drawn.toml`` and ``sizing/area_reference.toml``, last at commit 2f603a8).

Three decks run at each corner, each in its own folder with one ngspice thread and the kit's ngspice settings. The benches run on the candidate's extracted netlist, as signoff runs them, and the candidate deck runs on the schematic netlist, because its ammeters are placed between each summing node and its auto-zero switches by instance name:

.. list-table::
   :header-rows: 1

   * - Deck
     - Netlist
     - Figures
   * - ``sim/candidate.sp``
     - schematic
     - Operating point in track of the flattened netlist with a 0 V source between each summing node and its auto-zero switches: currents and gm of pair, diode load and bleed, Vds and Vdsat of the tail, conductance of the auto-zero and input gates. A ``.ac`` at 1 MHz of the differential input, whose first moment Re(Y)/(ω Im(Y)) of the charge through the auto-zero switches is the comparator's sampling time constant, the τ of the step in the aperture study. A ``.ac`` of the summing nodes, whose Im(Y)/ω is C_X. A transient of one period with lat held low and the input 10 mV past the threshold, which gives the preamplifier output at the rise of lat over its value at the end of p2, and the time from the rise of p2 at which it last crosses 95% of that value.
   * - ``benches/transient.sp``
     - extracted
     - supply_ua, decision_ns, trip_mv, and kickback_mv from the waveforms
   * - ``benches/noise.sp``
     - extracted
     - noise_mv with its frozen and compare parts, the compare part taken at the rise of lat, α and the preamplifier gain

Every deck includes the clock timing of ``benches/clocks.sp``, and each run of a candidate takes that timing with the candidate's t_pre in its place.

A candidate stopped after tt keeps the constraints of tt, and the corners left unrun count as the constraint ``unrun``, whose violation is their number (3 after tt). A candidate that goes further therefore ranks ahead of one stopped earlier unless its own violations are larger. A candidate stopped by its area or by the coupling of its twins to a clock net has run nothing and has no supply figure, so it is kept in the study as failed with the reason (such as ``area: 1573 um^2 above the limit of 1500 um^2``), as are the candidates that can not be rendered, drawn or matched, and it is neither ranked nor drawn in the history plot. The trial keeps the wall-clock seconds of each step in its attribute ``seconds``.

The runs of a step go to ``--jobs`` workers at once. A run that fails, a deck that prints too little, or a figure that is not finite makes the candidate infeasible, kills the step's other ngspice runs, and keeps the trial in the study as failed with the reason, such as the measure that failed. At a margin corner a wrong decision is measured rather than failed: the transient bench then prints its trip point and no decision time, and ``decision_1mv`` is missed. The MDAC's time constant Cs (R_SWG + R_SWI) is taken once per study from ``sim/aperture_switch.sp`` at each corner and kept in the study.

Constraints
-----------

Every constraint except ε and the area is evaluated at every corner of the limits file, or at the corners that a row of the limits file names, and the summary shows the worst corner of each. Unlike the aperture study, the search runs the comparator's MIM capacitors at the capacitor corner of ss and ff, so its ε at those corners differs from the study's.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - From
   * - ``supply_current``, ``noise``, ``decision_time``, ``kickback``
     - 16 µA, 0.8 mV, 40 ns, 1.6 mV
     - the rows of the limits file, each at 80% of its limit
   * - ``offset_3sigma``, ``offset_3sigma_extremes``
     - 8 mV
     - three times the offset model's sigma at the pins, the second at ss and ff only as its row names
   * - ``area``
     - 1500 µm²
     - the area row itself, held to the area of the drawn layout as KLayout reads it
   * - ``clock_coupling``
     - 0.1 fF
     - the symmetry report's largest difference between the couplings of two twin nets to a clock net, held on the extracted layout before any run, because the layout alone decides it
   * - ``comparator_share``
     - 50 mV
     - 3 sigma offset (model), three times the rms noise, and the kickback, against the stage's share for the comparator
   * - ``gain``
     - at least 8
     - the preamplifier gain of the noise bench
   * - ``diode_share``
     - at least 0.1
     - diode-load current over the pair current, so that the bleed never starves the diode
   * - ``tail_headroom``
     - at least 50 mV
     - Vds less Vdsat of the tail device in auto-zero
   * - ``autozero``
     - 236 ns
     - ten auto-zero time constants, C_X (R_az + 1/(gm_n + gm_p)), within p1e
   * - ``aperture_share``
     - 62.5 mV
     - the equation (2) error V 2π fin τ_MDAC ε of the stage model
   * - ``epsilon``
     - 0.199, at tt only
     - \|ε\| = \|τ_comparator/τ_MDAC - 1\| against equation (3)
   * - ``settling``
     - at least 0.95
     - the preamplifier output at the rise of lat over its final value

At each margin corner of the stage file a candidate must keep working, and the rows of the specification are not judged there:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
     - From
   * - ``diode_share``, ``tail_headroom``
     - at least 0.1, at least 50 mV
     - the candidate deck, as at the specification's corners
   * - ``decision_1mv``
     - 1
     - 1 when both instances of the transient bench decide their 1 mV input correctly, 0 otherwise
   * - ``trip_point``
     - 8 mV
     - the distance of the transient bench's trip point from the 125 mV threshold, against the offset row less its margin; 500 mV, the edge of the trip search, when the search finds no trip point

α is not a constraint of its own. The noise bench measures it, and the offset model and the noise are referred to the pins with it. The compare part of the noise is taken at the rise of lat with the preamplifier's measured τ (doc/benches.rst), so the ``noise`` constraint itself weighs a shorter t_pre or a wider band against the noise. The kickback figure of the schematic is small (0.02 mV for the first cut), because the kick at the sampling edge comes from the layout's p1e_d route.

Offset model
------------

Mismatch enters through three terms, each a sigma at the pins:

- the latch: the threshold difference of the latch input pair, divided by the gain A and by α;
- the pair side: the threshold difference of the input pair, and those of the diode loads and the bleed devices referred to the pair's gate by gm_load/gm_pair and gm_bleed/gm_pair, root sum of squares, divided by (1 + A) α, because the auto-zero stores the pair's offset and leaves the part that the gain does not hold;
- injection: the channel charge of each device of the auto-zero gate, half of W L Cox times its threshold difference, root sum of squares, over C_X and divided by α.

The threshold difference of two equal devices is A_VT sqrt(2/(W L)) with W the width of all fingers. A_VT is read from the kit (3.356 mV µm for nfet_01v8, 5.856 mV µm for pfet_01v8), and so is the kit's scaling of the nfet threshold shift with l and w (1.285 for 2 by 0.5 µm, 4.15 for 0.42 by 0.15 µm), which also scales its mismatch. Cox comes from the kit's toxe (4.148 nm and 4.23 nm, 8.33 and 8.16 fF/µm²).

The model is checked against a simulated trip shift in ``tests/test_offset_model.py``. A 30 mV source in series with the gate of the latch input device on dp moves the trip point of the signed-off sizing at tt by -9.25 mV, and the model refers it to -8.94 mV through the gain of 8.00 and α of 0.419 that the noise bench measures, within the 20% of the test. On ``tests/cases/sizing_large_output.toml``, the sizes of a trial of an earlier search with diode loads of 3.435 by 1.535 µm, a latch input pair of 6.22 by 0.165 µm and a t_pre of 38 ns, it gives -7.45 mV simulated against -7.88 mV from the model (gain 9.86, α 0.386). A doubled gain or α misses the simulated shift by more than 20% at both sizings. Before the kick neutralisers the signed-off sizing gave -11.9 mV against -8.9 mV and the first cut -10.3 against -6.6 mV, because the fall of the latch's tail node kicked dp and dn by about 160 mV in common mode and the diode loads, restoring them, carried the mismatch of the latch's edge to its input (Comparator sizing, Kick of the latch). The model stays optimistic where the preamplifier outputs are lightly loaded, which is why the best candidates are also run over mismatch samples.

Mismatch confirmation
---------------------

The best feasible candidates (three by default, ``--confirm``) are run over 10 fixed-seed samples (``--samples``) at tt, with the offset bench at the candidate's t_pre and ``sim/candidate.sp``. Each sample writes out the kit's process section with ``MC_MM_SWITCH=1`` and ``.option seed=N``, so every device gets the kit's own mismatch. The mean ± 3 sigma of the samples must lie within ±8 mV, and the diode share of every sample must stay at 0.1 or above. The winner is the best feasible candidate whose samples pass. A confirmation runs once for the study and is kept in it, whichever worker reaches it first.

Drawing the space
-----------------

The layout script must draw every point of the space, and each drawing must match its netlist, because a candidate that can not be drawn is lost to the search. ``tests/test_layout_space.py`` draws and extracts 24 points of ``sizing/comparator.space.toml``, each in its own folder: the four corners (every transistor variable at its lower or upper end, with the capacitor sides at their lower or upper end) and 20 points of a sample with seed 1. All 24 are drawn and match under ``signoff extract``, and so does ``tests/cases/sizing_small_block.toml``. The test also holds the symmetry report of each drawing, which 15 of the points and the small block miss as listed misses (doc/layout.rst, Twin nets). ``signoff run signoff/comparator.toml --only drc`` in the trial folder of each of these 25 sizings passed as well, in a run made while the script was repaired, and DRC is not part of the test.

Before the repair, 20 of the 24 points failed. A diode load of two fingers at 0.26 µm or more is one generated cell, whose fingers each have a gate contact of their own, and the script strapped only the first gate to the drain, so LVS found two extra pfets on vdd, dp and dn. The corner with the smallest transistors and 5 µm capacitors stopped on ``no room for a column between channels 0 and 2``. A drawing of a candidate takes about 2 s in Magic, and the render, draw, area and extract steps together about 5 s on one core (doc/layout.rst gives the repairs).

Search
------

``--method tpe`` uses Optuna's TPE sampler, whose first 10 trials are drawn at random, and which then favours feasible candidates and, among infeasible ones, those with the smallest summed violation (each violation being the excess over the limit as a fraction of the limit). ``--method random`` is Optuna's random sampler, the baseline, and ``--method de`` is SciPy's differential evolution over the grid indices of the variables, with a population of one member per variable and the objective penalised by the violations. The three run the same budget (``--trials``) from the same ``--seed``. A new study starts at the sizing file's own point with the t_pre of ``benches/clocks.sp``, the analytic first cut. TPE's random startup trials are the random search's trials of the same numbers, because each trial's sampler is seeded from the seed and the trial's position. The objective is the worst supply current over the corners of the limits file.

The study is kept in an Optuna storage (SQLite in ``build/study/comparator.db`` by default) after every trial. A search that is started again with the same ``--study`` resumes where it stopped. A study that was run with another method or seed is refused. A new study also records the SHA-256 digest of each file that decides a trial's figures: the layout scripts (every file of ``layout/``), the netlist template, the benches and ``benches/kickback.py``, the candidate deck, the clock file, and ``signoff/comparator.toml`` with the limits file. A study whose record differs from the checkout is refused with the names of the changed files, because its trials were drawn and simulated by other sources, and a winner taken from them would be signed off as a layout that was never simulated. Failed grid points of such a study would also never be drawn again. The same holds for workers at two commits on one PostgreSQL study. Each trial's sampler is seeded from the seed and the trial's position, its number less the interrupted trials before it, so a resumed study draws the same candidates as a straight run.

A trial stopped inside its run, by Ctrl-C or by SIGTERM, is kept as interrupted. Its ngspice runs are killed, it is not counted against ``--trials``, and its candidate is queued to run first when the study is started again. A trial left running by a worker of the same machine whose process has ended, after SIGKILL or a crash, is marked interrupted in the same way when the next worker starts. A trial left running by a worker on another machine can not be judged from here, so it stays running, holds its grid point and takes one trial of the budget. ``tests/test_search.py`` stops a study inside trial 6 with each signal, and kills a worker inside trial 0 and trial 6, for each method, and the resumed study runs the same candidates in the same order, and finds the same best one, as a straight run.

Several workers share one study when they are given the same ``--study`` and storage, on one machine through the SQLite file or on several through a PostgreSQL database (README). Every trial has its own number and run folder, so two workers that ask at the same time draw with different seeds. A candidate whose grid point a lower-numbered trial already holds, complete, failed with its reason, running or queued, is not run again, and the trial is kept as a repeat, which is not counted. SQLite locks no row, so two workers can pop the same queued trial (a known limit of Optuna's storage on SQLite), and each trial is therefore claimed in the storage by the worker that runs it, while the other leaves it alone. A clean-clone run of ``.ci/run`` at commit 280a15d failed in ``test_two_workers_never_run_a_candidate_twice`` (SQLite, random search) when both workers ran trial 0, before the claim was added. Differential evolution workers each claim a worker number in the storage, and every worker after the first walks from a seed of its own. The MDAC's time constants and each confirmation run once per study under a claim in the storage, while the other workers wait for the result. Each worker runs trials until the trials run or running reach ``--trials``, so the last ones may run one trial more each. Which worker draws which trial depends on timing, so a study run by several workers is not reproducible trial by trial. ``tests/test_search.py`` runs two worker processes on one study, on SQLite and on a throw-away PostgreSQL server, for each method, and finds no repeated candidate, no lost or failed trial, and one run folder for each trial.

Cost per candidate
------------------

The search was run before and after candidates were drawn and extracted, side by side on one 8-core machine (2026-12-21, 03:43 UTC), the run before from a work tree at commit 2f603a8 pinned to cores 4 and 5, and the run after from a copy of the work tree of this change pinned to cores 6 and 7, each with TPE, seed 1 and 12 trials, first in the space of the search and then in the small-block space::

    shoalfit size stages/stage_1p5b_2msps.toml --trials 12 --seed 1 --jobs 2 --confirm 0
    shoalfit size stages/stage_1p5b_2msps.toml --trials 12 --seed 1 --jobs 2 --confirm 0 \
        --sizing tests/cases/sizing_small_block.toml --space tests/cases/space_small_block.toml

The space before stepped sizes by 5 nm and after by 10 nm, so only the first trial, the start point, is the same candidate in both. The time is taken from the start of the first trial to the end of the last in each study.

.. list-table::
   :header-rows: 1

   * - Space
     - Run
     - Candidates that ran tt
     - Stopped before any run
     - Time for 12 candidates
     - Candidates per hour
   * - search
     - before
     - 0
     - 12, by the area estimate
     - 3.2 s
     - 13395
   * - search
     - after
     - 1, the signed-off cut
     - 11, drawn above 1500 µm²
     - 49.1 s
     - 879
   * - small block
     - before
     - 1, the start point
     - 11, by the area estimate
     - 20.7 s
     - 2087
   * - small block
     - after
     - 1, the start point
     - 11, drawn above 1500 µm²
     - 53.8 s
     - 802

The change runs 0.066 times as many candidates per hour in the space of the search and 0.38 times as many in the small-block space. Both ratios measure the cost of a candidate stopped by its area, which took about 0.2 s against the estimate and takes about 2.2 s drawn, because 11 of the 12 candidates of each study stopped there. The run before simulated nothing in the space of the search, because the estimate held the area to 1216.9 µm², and the signed-off cut ran tt in the run after. A candidate that runs tt takes 23.7 s in the small-block study after the change, of which drawing (1.8 s) and extraction (1.5 s) are 14%, against 17.9 s for the same start point before, which ran the benches on its schematic. Over a whole study the drawing and extraction take 53% of the time in the space of the search (25.9 of 49.1 s) and 57% in the small-block space, because most random candidates are drawn and then stopped by the area row. Each trial keeps the seconds of its steps in the study (``seconds``), from which these shares are taken.

Output
------

A progress line is printed for each trial, with its worst miss and the corners it left unrun. The summary gives the number of trials, the failed ones with their reasons, the trial at which the first feasible candidate was found, and a table of the winner (or, without one, of the candidate with the least violation) against every constraint, with its worst corner (ss_cold for the working order where that is worst) and its limit, and the corners left unrun when it stopped early. The optimisation history and the parameter importances are written as ``build/study/STUDY_history.png`` and ``STUDY_importance.png``. The summary also counts the candidates that completed the tt step, and the search exits with an error when there is none, because a search in which every candidate was stopped before its first run has exercised nothing. The winner's sizes are written to ``build/study/STUDY.toml``, whose first comment names the study, the storage and the trial, and whose second gives its t_pre. ``--write`` copies it over ``sizing/comparator.toml`` and sets ``tpre`` in ``benches/clocks.sp`` (``--clocks``) to the winner's t_pre, because signoff's benches take t_pre from the clock file. On the signed-off cut the decision time at ss is 16.5, 31.0 and 45.9 ns at t_pre of 10, 25 and 40 ns, so a winner signed off at another t_pre than it was simulated at can break a binding row.

Results
-------

The named run was made on the schematic netlist at commit 0c38b08, from a work tree of that commit, with the two methods started at the same time on an 8-core machine (2026-12-20, 09:03 to 10:03 UTC)::

    shoalfit size stages/stage_1p5b_2msps.toml --method tpe --trials 100 --jobs 4
    shoalfit size stages/stage_1p5b_2msps.toml --method random --trials 100 --jobs 4

Each study started at the first cut (sizing/comparator.toml with t_pre = 20 ns), which misses the noise row (1.33 mV at ss against 0.8 mV), the settling-noise bound and ε at tt (0.295). Neither method found a feasible candidate in 100 trials, so the number of candidates that each needed to reach the first feasible one, and their ratio, can not be given from this run. The summed violation (the excess over every limit at every corner, each as a fraction of its limit) shows how far each search got:

.. list-table::
   :header-rows: 1

   * - Method
     - Trials, completed, failed
     - Feasible
     - Least summed violation after 10, 25, 50 and 100 trials
     - Trials better than the first cut
   * - TPE
     - 100, 99, 1
     - none
     - 2.15, 1.53, 1.17, 1.09 (trial 94)
     - 14, the first at trial 11
   * - random
     - 100, 96, 4
     - none
     - 2.15, 2.15, 2.15, 2.15 (trial 0, the first cut)
     - none

TPE and random search drew the same trials 0 to 10 (the first cut and the startup draws). TPE improved on the first cut with the first trial that its model drew, and random search did not improve on it in 100 trials. In the failed trials the output that must rise did not cross vdd/2 within the transient bench's window at one corner, so its ``meas`` failed. The best TPE candidate, trial 94, has t_pre = 37 ns, a pair of 9.11/0.31 µm in two fingers, diode loads of 2.045/0.545 µm, a tail of 20.49/1 µm in six fingers (about 10 µA), bleed devices of 5.04/1 µm in four fingers, a latch input pair of 1.12/0.795 µm and capacitors of 9.23 µm (about 180 fF):

.. list-table::
   :header-rows: 1

   * - Constraint
     - Worst
     - Corner
     - Limit
     - Met
   * - supply_current
     - 11.93 µA
     - ss
     - at most 16 µA
     - yes
   * - offset_3sigma (model)
     - 4.615 mV
     - ff
     - at most 8 mV
     - yes
   * - noise
     - 0.990 mV
     - ss
     - at most 0.8 mV
     - no
   * - decision_time
     - 41.38 ns
     - ss
     - at most 40 ns
     - no
   * - kickback
     - 0.103 mV
     - tt
     - at most 1.6 mV
     - yes
   * - comparator_share
     - 7.22 mV
     - ss
     - at most 50 mV
     - yes
   * - gain
     - 11.5
     - ff
     - at least 8
     - yes
   * - diode_share
     - 0.0925
     - ss
     - at least 0.1
     - no
   * - tail_headroom
     - 0.0555 V
     - ss
     - at least 0.05 V
     - yes
   * - autozero
     - 184.3 ns
     - ss
     - at most 236 ns
     - yes
   * - aperture_share
     - 9.64 mV
     - ss
     - at most 62.5 mV
     - yes
   * - settling
     - 0.9917
     - ss
     - at least 0.95
     - yes
   * - settling_noise (removed since)
     - 0.756 mV
     - ss
     - at most 0.8 mV
     - yes
   * - epsilon
     - 0.083
     - tt
     - at most 0.199
     - yes
   * - area (estimate)
     - 1877 µm²
     -
     - at most 1200 µm²
     - no
   * - offset_samples
     - +4.51 mV (mean +0.54 mV, -3.42 to +4.51 mV)
     - tt
     - within ±8 mV
     - yes
   * - diode_share_samples
     - 1.2e-5
     - tt
     - at least 0.1
     - no

The candidate meets the aperture bound that the first cut misses, with its wider input switches and larger tail current, but it misses the noise row with its compare part of 0.89 mV at ss, and the decision time with its long t_pre. Its settling-noise bound is 0.756 mV: the preamplifier output settles to 5% far sooner than t_pre, so the compare-phase noise is integrated over a wider band than the decision needs. A band-limiting capacitor on each preamplifier output would trade that settling time for noise, and a MIM capacitor over the devices would cost no area, while the search can only add output capacitance here through larger devices, which the area estimate counts. Cband is therefore the next variable of the search, and it comes with the resize, which draws it. The bleed nearly starves the diode in the mismatch samples (least share 1.2e-5, and 0.011 for the first cut), so a candidate needs a nominal diode share well above the floor of 0.1.

The margin corner ss_cold gave no figures for either best candidate, because the transient bench's latch did not decide at 1 mV (``b_win`` failed). The plots of this run are ``build/study/comparator-tpe-s1_history.png`` and ``_importance.png``, the importance being that of each variable for the objective, the worst supply current.

The confirmation of the first cut (trial 0 of the random study) gave an offset spread of -7.99 to +10.13 mV over its 10 samples. ``signoff sim signoff/comparator.toml offset --corner tt --samples 10 --schematic`` at the same commit gave the same figures, -7.9858 to 10.128 mV, so the search's mismatch samples are the kit's and signoff's. The 40 samples of the extracted first cut in ``make signoff`` give -5.95 to +6.51 mV (doc/benches.rst).

Two earlier attempts were stopped before their budget and are kept as records. At commit 47f314a, with the first space file (loads up to 2 µm long, bleed up to 4 µm a finger, capacitors up to 12 µm), univariate TPE and no start point, 44 TPE and 43 random trials found no feasible candidate, with least summed violations of 1.55 and 2.28. At commit f8e168a, with the present space and multivariate TPE but no start point, 50 trials of each found none, with 1.30 and 3.01.

Known misses
------------

- ``test_known_latch_offset_comes_back_at_the_pins[first_cut]`` in ``tests/test_offset_model.py`` (listed as ``xfail``, ``release:offset-model:latch-kick``).
- No feasible candidate on the schematic without Cband in the named run, as above.
