Stage model and aperture study
==============================

The 1.5-bit stage has no front-end sample-and-hold, so the MDAC and the two comparators sample the stage input at the same instant, the fall of p1e. Each network passes the input through a series switch and a capacitor into a summing node that a second switch holds during track. In the MDAC these are SWI, the sampling capacitor Cs and SWG to Vcm1. In the comparator they are the input transmission gate, Cinf and the auto-zeroed preamplifier, whose closed-loop impedance holds the summing node. When the summing-node switch opens, each network keeps the charge that has passed through it, so each samples the input delayed by its own time constant. The time constants must match (equation (1) of the reference paper, A 55-mW, 10-bit, 40-Msample/s Nyquist-Rate CMOS ADC, Section III). A mismatch Δτ = ετ gives an error V 2π fin τ ε on a full-scale sine (equation (2)).

The study is run from the project root on the rendered netlist::

    shoalfit study aperture stages/stage_1p5b_2msps.toml --pending signoff/pending

``make study`` runs the same command with ``--netlist build/netlist/comparator.spice``, and ``.ci/run`` calls it on every landing. The table is printed to standard output with a progress bar on standard error, and it is written to ``build/study/aperture.csv``. Every ngspice run has its own folder under ``build/study/aperture/`` and one thread, and up to six run at once (``--jobs``).

Stage file
----------

``stages/stage_1p5b_2msps.toml`` holds the stage of the plan. Every value except ``bits``, ``device`` and ``gate`` is a string with its unit, such as ``"62.5 mV"`` or ``"0.42 um"``, with an optional prefix from f to G.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Use
   * - ``stage.bits``
     - 1.5
     - the only resolution modelled
   * - ``stage.sample_rate``
     - 2 MHz
     - period of 500 ns
   * - ``stage.vdd``
     - 1.8 V
     - nominal supply; every run takes the supply of its corner
   * - ``stage.vref``
     - 0.5 V
     - differential full scale ±Vref, so V = 0.5 V in equation (2)
   * - ``stage.common_mode``
     - 0.9 V
     - input and reference common mode
   * - ``stage.threshold``
     - 125 mV
     - must equal Vref/4
   * - ``stage.max_input_frequency``
     - 1 MHz
     - fin, at most half the sample rate
   * - ``shares.aperture``, ``shares.comparator``, ``shares.mdac``
     - 62.5, 50 and 12.5 mV
     - must add up to the correction range Vref/4
   * - ``timing.max_t_pre``
     - 40 ns
     - the longest preamplifier time; lat must still rise within p2, and the t_pre of ``benches/clocks.sp`` must not exceed it
   * - ``mdac.sampling_capacitance``
     - 1 pF
     - Cs on each side
   * - ``mdac.summing_common_mode``
     - 0.5 V
     - Vcm1, below vdd
   * - ``mdac.swg``, ``mdac.swi``
     - nfet_01v8, 0.42/0.15 µm, gate at vdd; nfet_01v8, 4/0.15 µm, gate boosted
     - ``device``, ``w``, ``l`` and ``gate`` (``vdd`` or ``boosted``, the source voltage plus vdd)

The clock edges are not in the stage file. The stage takes them from ``benches/clocks.sp``, the file that every bench and design deck includes, and the sample rate must give its period. An unknown or missing key, a value of the wrong type or unit, a value that is not positive, and a value that breaks one of the rules above stop the tool with a message that names the key. Every problem is reported at once, and nothing is run or written. Switch sizes follow the device limits of the sizing file (width at least 0.42 µm, length at least 0.15 µm, on the 0.005 µm grid).

The correction range of the 1.5-bit stage is ±Vref/4 = ±125 mV. The paper's first stage has eight comparators and a correction range of V/8, and the paper gives the aperture error all of it. With fin τ = 0.1, equation (3) then bounds ε by 1/(2π · 0.1 · 8) = 0.199. In this stage the aperture error gets only its share, Vref/8, of the correction range, which gives the same bound, 0.199, for V = Vref. The plan makes \|ε\| ≤ 0.199 at tt a sizing constraint, and the share itself the limit at every corner.

Models
------

Every model is evaluated from ngspice operating points at the corners of ``signoff/comparator.limits.toml`` (tt at 1.80 V and 25 °C, ss at 1.60 V and 100 °C, ff at 1.95 V and -40 °C). The runs use the process corner of the model library with typical resistors and capacitors, because the MDAC's sampling capacitors are ideal in these decks and the capacitor corner would move the comparator's MIM capacitors alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - R_SWG, R_SWI from .op
     - ``sim/aperture_switch.sp``: 1 mV across the switch at its own bias (SWG with both ends at Vcm1 and its gate at vdd, SWI at the input common mode with its gate at the input plus vdd, body at vss), divided by the current. This includes the source and drain series resistance of the kit model, which 1/gds leaves out (4.05 kΩ against 3.62 kΩ for SWG at tt).
   * - R_SWG, R_SWI from the formula
     - The formula of Section III, R = L/(µn Cox W (Vgs − Vt)), with Vt = Vt0 + γ (√(2φF + Vsb) − √(2φF)) and 2φF = 0.8 V. For each geometry and corner, µn Cox W/L and Vt0 come from the triode conductance at Vsb = 0 with the gate at vdd and at vdd − 0.5 V, and γ from the conductance at Vsb = 1 V. The formula is then applied at the switch's own Vgs and Vsb.
   * - overdrive of SWG and SWI
     - Vgs minus the threshold that the kit model reports at the switch's bias. SWI is also checked at the top of the input range, the common mode plus Vref/2.
   * - preamplifier impedance, model
     - ``sim/aperture_preamp.sp``, operating point in track: Z = (1 + g_L R_az)/(g_L + gm_n), with g_L the sum of gm of the diode load and gds of load, pair and bleed, and R_az = 1/gds of the auto-zero transmission gate. Without R_az this is the 1/(gm_n + gm_p) of the paper. The pair's gm, acting on the summing node, cuts the share of R_az to g_L/(g_L + gm_n), about a tenth.
   * - preamplifier impedance, .ac
     - The same deck drives a differential AC current into the two summing nodes at 1 MHz. Z is 1/Re(Y) of one half, and the summing-node capacitance C_X is Im(Y)/ω.
   * - auto-zero settling (R8)
     - τ_az = C_X (R_az + 1/(gm_n + gm_p)). Ten of them must fit between the end of the p1e rise and the start of its fall (236 ns). The formula counts all of R_az, so it is about twice the loop's own C_X Z.
   * - τ and ε
     - ``sim/aperture_networks.sp`` holds both networks, fed from the same ideal differential source: the MDAC's SWI, Cs and SWG on each side, and the comparator from the rendered netlist in track, flattened, with a 0 V source between each summing node and its auto-zero switches. A 10 mV differential step is applied at 10 ns with a 0.1 ns edge. The charge through each summing-node switch, over its final value, is the network's step response, and τ is its first moment, ∫(1 − q(t)/q(∞)) dt from the middle of the edge. This is the delay that a slow sine sees. q(∞) over the step is Cs or Cinf. ε = (τ_comparator − τ_MDAC)/τ_MDAC, and equation (2) is evaluated with τ_MDAC.
   * - sampled error
     - The same deck with a full-scale differential sine at fin, from rest, started half a sine period before the fall of p1e in the second period (737 ns), so that the input falls through zero at that instant. Each network's sample is its charge at 737 ns over its q(∞) per volt. The error is the comparator's sample minus the MDAC's, which is positive when the comparator's network is the slower one, as is V 2π fin τ ε.

The step run is long enough for 60 model time constants, and a step response that still moves by more than 10⁻⁴ of its final value over the last tenth of the run stops the study.

Refusals and checks
-------------------

The stage is refused, with exit status 2 and no table written, when at any corner a switch has no positive overdrive, the MDAC network τ_MDAC = Cs (R_SWI + R_SWG) from .op needs more than the 236 ns of track to settle to 0.1% (6.9 τ), or fin τ exceeds 0.1. A resistance that is negative or not finite, from .op or from the hand formula, stops the tool with the same status, and so does a run that fails or prints too little.

The study then judges each corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - ``aperture:autozero:CORNER``
     - 10 τ_az at most 236 ns
   * - ``aperture:share:CORNER``
     - the equation (2) error at most the 62.5 mV share in magnitude
   * - ``aperture:sine:CORNER``
     - the sampled error of the same sign as equation (2) and within 20% of it
   * - ``aperture:epsilon:tt``
     - \|ε\| at most 0.199 at tt

A missed check fails the study with exit status 1, unless ``--pending`` names a list that holds ``release:aperture:CHECK:CORNER`` for it. A listed check that passes also fails, so that its row is removed. The summary names the corner with the largest error, the largest \|ε\| and the slowest auto-zero loop and MDAC network.

Results
-------

The table below is the output of ``make study`` on the present netlist, with the switch wells on the input pins, the kick neutralisers and the 5 µm latch input pair, with the kit's ngspice setting ``ngbehavior=hsa``. Resistances are in kΩ except R_SWI in Ω, times in ns, errors in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_SWG .op
     - R_SWG formula
     - R_SWI .op
     - R_SWI formula
     - Z model
     - Z .ac
     - τ MDAC
     - τ comparator
     - ε
     - Eq. (2)
     - Sine
     - 10 τ_az
   * - tt
     - 4.05
     - 3.81
     - 210
     - 210
     - 16.46
     - 16.49
     - 4.263
     - 3.951
     - -0.073
     - -0.981
     - -0.988
     - 52.8
   * - ss
     - 11.22
     - 9.88
     - 326
     - 325
     - 19.08
     - 19.12
     - 11.543
     - 5.063
     - -0.561
     - -20.359
     - -20.198
     - 61.4
   * - ff
     - 2.24
     - 2.15
     - 140
     - 140
     - 14.59
     - 14.62
     - 2.380
     - 3.359
     - +0.412
     - +3.078
     - +3.077
     - 46.8

The aperture error is at most 20.4 mV (ss) against the 62.5 mV share, because fin τ is 0.012 at most, far below the 0.1 of the paper's bound. The simulated sine agrees with equation (2) within 1% at every corner. The auto-zero loop settles in ten time constants at every corner, with the least room at ss (61 ns of 236 ns).

ε at tt is -0.073, inside the sizing bound of 0.199. The wider input and auto-zero switches of the present cut make its sampling network faster than the first cut's, whose ε at tt was +0.294 (``make study`` at commit 18a39e7, with τ comparator 5.515 ns), so ``release:aperture:epsilon:tt`` has left ``signoff/pending``. The MDAC's τ is set by SWG, whose overdrive falls with the supply and rises with the cold, while the preamplifier impedance moves less, so ε swings from -0.56 at ss to +0.41 at ff. The sizing search holds ε at tt. The spread over the corners follows from the two different devices and stays inside the share. At ss_cold, a margin corner outside this study, the comparator's plates reach 90% of a step on the pins in 39 ns against the MDAC's 26 ns, and on a 1 MHz full-scale sine no mismatch sample decides outside the ±125 mV correction range in the run of ``shoalfit decisions`` on the extracted layout (``doc/first_cut.rst``, Bias at ss_cold).

An earlier run at commit 597545b, without ``ngbehavior=hsa``, read the preamplifier impedance 1% to 10% lower and gave ε of +0.256, -0.332 and +0.542.
