# Shoalfit

## The block and the tool

The comparator serves the sub-ADC of a 1.5-bit pipeline stage that runs at 2 MS/s on SKY130. An auto-zeroed NMOS-pair preamplifier with PMOS diode loads and bleed current sources drives a regenerative latch whose outputs return to zero. Only the nfet_01v8, pfet_01v8 and cap_mim_m3_1 devices are used.

The stage that the comparator serves is described in stages/stage_1p5b_2msps.toml, which the tool reads to match the comparator's sampling network to the MDAC's (doc/aperture.rst). Every transistor and capacitor size is kept in sizing/comparator.toml. The `shoalfit` tool checks those sizes against the sky130 grid and device limits, renders the netlist template cells/comparator.spice.in with them, and exports the same values as Tcl for the Magic layout script. The netlist and the layout are therefore drawn from one set of numbers.

## Sizing file

A transistor group is a table `[mos.NAME]` with the keys `w` (total width, um), `l` (length, um) and `nf` (finger count, an integer). A capacitor group is a table `[cap.NAME]` with the keys `w` and `l` in um. The template refers to a value as `{NAME.KEY}`, and `{NAME.wf}` gives the finger width of a transistor group. Every group must be used by the template.

| quantity | rule |
| --- | --- |
| every size | positive and on the 0.005 um grid |
| transistor finger width `w/nf` | at least 0.42 um |
| transistor length `l` | at least 0.15 um |
| capacitor `w` and `l` | 2.0 um to 30.0 um |

A sizing file that breaks a rule is rejected with a message naming the group and key, and no output is written.

## Set-up

Magic, Netgen, ngspice, KLayout and `signoff`, the machine's sign-off command, are already installed on the machine. The sky130A PDK is read from `PDK_ROOT`, which defaults to /opt/pdk. The Python tool needs Python 3.11 or later and is installed into a virtual environment:

    python3 -m venv .venv && . .venv/bin/activate && pip install -e ".[test]"

## Build and sign off

    make signoff

This builds everything under build/ and then runs `signoff run signoff/comparator.toml`. Only a last line of SIGNOFF PASS means that the comparator is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason. The reports are written to build/signoff/comparator/.

| target | result |
| --- | --- |
| `make` or `make all` | the netlist, the layout and the LEF view |
| `make netlist` | build/netlist/comparator.spice and build/sizing/comparator.tcl |
| `make layout` | build/gds/comparator.gds, build/lef/comparator.lef and build/mag/ |
| `make guard-ring` | the markers of the guard-ring rule deck on build/gds/comparator.gds, failing on any |
| `make study` | the aperture study of the stage and the rendered netlist, and build/study/aperture.csv |
| `make signoff` | the sign-off verdict |
| `make test` | the test results |
| `make golden` | tests/cases/first_cut.spice rewritten from tests/cases/first_cut.toml |
| `make clean` | build/ removed |

The renderer can be run on its own:

    shoalfit render sizing/comparator.toml --template cells/comparator.spice.in \
        --netlist build/netlist/comparator.spice --tcl build/sizing/comparator.tcl

## Tests

    make test

The tests run with pytest after a full build, because the layout tests read the built GDS. The renderer tests take their inputs from tests/cases/. The guard-ring tests run the rule deck on the built layout and on copies of it with the ring broken in known ways, which tests/cases/guard_ring_cases.py writes into a temporary folder. doc/layout.rst lists them. The stage and aperture tests take the stage file and the review's stage, tests/cases/stage_r1_swg.toml, and run the aperture decks at tt. In the clean-clone run of .ci/run at commit 139ef8a on 2026-12-20, limited to two cores with `taskset -c 0,1`, `make test` ran 215 tests in 8.6 minutes, most of it in the ngspice tests, `make study` took 83 s and the whole run 10.3 minutes. tests/test_guard_ring.py alone took 81 s in a run in the work tree. The file tests/cases/first_cut.spice is the expected netlist for tests/cases/first_cut.toml and is compared byte for byte, so `make golden` must be run after an intended change to the renderer or to that case.

## Design runs

The decks in sim/ characterise the comparator on the rendered netlist, or on an extracted one given with `--netlist`. Each run works in its own folder under build/sim/ with one ngspice thread, and prints its figures as `name = value`:

    shoalfit sim sim/trip.sp --corner ss
    python -m shoalfit.latch --corner ss

| deck | figures |
| --- | --- |
| sim/bias.sp | operating point of the preamplifier in track (run with `--flat`) |
| sim/gain.sp | pin-to-summing-node gain α |
| sim/trip.sp | trip point by bisection over ±500 mV, and its distance from the 125 mV threshold |
| sim/latch_decision.sp | four decisions at 20 mV and 1 mV from the threshold, read by `shoalfit.latch` |
| sim/noise_track.sp | track-state noise at the summing nodes, as node voltage and as frozen charge |
| sim/noise_compare.sp | compare-phase noise at the preamplifier outputs, the preamplifier gain and bandwidth, and the gm of pair, diode and bleed (`--flat`) |

The aperture study runs three more decks at every corner, sim/aperture_switch.sp (the MDAC switches and the points of the hand formula), sim/aperture_preamp.sp (the preamplifier's operating point and summing-node impedance, flat) and sim/aperture_networks.sp (a step and a sine into both sampling networks):

    shoalfit study aperture stages/stage_1p5b_2msps.toml --pending signoff/pending

It prints a table for each corner, writes build/study/aperture.csv, and fails on a missed check that signoff/pending does not list as `release:aperture:CHECK:CORNER`. A stage file with a bad key, or a stage whose switches do not conduct or whose MDAC network does not settle, stops it with exit status 2. doc/aperture.rst gives the models and the results.

These are design runs, not sign-off. The specification's rows are judged by `signoff` on the extracted layout, and doc/first_cut.rst gives the figures of the first cut.

## Repository layout

| folder | contents |
| --- | --- |
| stages/ | the pipeline stage that the comparator serves |
| sizing/ | the device sizes |
| cells/ | the netlist template |
| layout/ | the Magic layout script |
| rules/ | the guard-ring rule deck (KLayout) |
| signoff/ | the sign-off configuration and the pending list |
| src/shoalfit/ | the sizing tool |
| sim/ | design runs |
| tests/ | the tests, with their inputs in tests/cases/ |
| doc/ | the first cut, the layout with its guard-ring deck, the aperture study, and the design review |
