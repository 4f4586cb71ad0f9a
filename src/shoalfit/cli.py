import argparse
import os
import sys
from pathlib import Path

from shoalfit import aperture, decisions, spice, symmetry
from shoalfit.comparator import EvaluationError
from shoalfit.guard_ring import RULES, GuardRingError, run_deck
from shoalfit.offset import OffsetError
from shoalfit.render import RenderError, read_template, render_netlist, render_tcl, write_outputs
from shoalfit.candidate import StepError, ToolError
from shoalfit.search import METHODS, Interrupted, SearchError, SizeError
from shoalfit.sizing import SizingError, load_sizing
from shoalfit.space import SpaceError
from shoalfit.stage import StageError, load_stage

EXIT_MARKERS = 1
EXIT_MISSED = 1
EXIT_ERROR = 2
EXIT_INTERRUPTED = 130


class Parser(argparse.ArgumentParser):
    # subcommand parsers would otherwise report as "shoalfit render: error:"
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(EXIT_ERROR, f"shoalfit: error: {message}\n")


def build_parser():
    parser = Parser(prog="shoalfit", description="Comparator sizing tool.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND", parser_class=Parser)

    render = commands.add_parser(
        "render",
        help="render the netlist template and the Tcl sizes for the layout",
        description="Validate a sizing file, then write the rendered netlist and the Tcl sizes.",
    )
    render.add_argument("sizing", metavar="SIZING", help="sizing file (TOML)")
    render.add_argument("--template", required=True, help="netlist template with {GROUP.KEY} placeholders")
    render.add_argument("--netlist", required=True, help="rendered SPICE netlist to write")
    render.add_argument("--tcl", required=True, help="Tcl sizes to write for the layout script")

    sim = commands.add_parser(
        "sim",
        help="run one deck of sim/ at one corner and print its figures",
        description="Run a deck on the rendered netlist at one corner, in its own folder, with one thread.",
    )
    sim.add_argument("deck", metavar="DECK", help="ngspice deck whose first line is its title")
    sim.add_argument("--corner", default="tt",
                     help="a corner of the limits file, or a margin corner of the --stage file (default tt)")
    sim.add_argument("--stage", metavar="STAGE", help="stage file whose margin corners --corner may name")
    sim.add_argument("--netlist", default="build/netlist/comparator.spice")
    sim.add_argument("--folder", help="run folder, emptied first (default build/sim/DECK_CORNER)")
    sim.add_argument("--flat", action="store_true", help="include the subcircuit body at the top level")
    sim.add_argument("--temp", type=float, help="temperature in degrees C in place of the corner's")

    guard_ring = commands.add_parser(
        "guard-ring",
        help="run the guard-ring rule deck on a layout and list its markers",
        description="Run the guard-ring rule deck in KLayout; any marker fails with exit status 1.",
    )
    guard_ring.add_argument("layout", metavar="GDS", help="layout of the comparator")
    guard_ring.add_argument("--report", required=True, help="KLayout report database to write")
    guard_ring.add_argument("--rules", default=RULES, help=f"rule deck (default {RULES})")

    twins = commands.add_parser(
        "symmetry",
        help="report the wiring of twin nets in an extracted netlist",
        description="Print the largest coupling difference between twin nets, the largest to a clock net, and the "
                    "largest difference of totals; exit status 1 when a clock coupling differs by more than "
                    f"{symmetry.CLOCK_LIMIT_FF} fF or a total by more than {100 * symmetry.TOTAL_LIMIT:g}%.",
    )
    twins.add_argument("netlist", metavar="NETLIST", help="extracted netlist, such as build/extracted/comparator.spice")

    sine = commands.add_parser(
        "decisions",
        help="judge both comparators of the stage on a full-scale sine at the margin corners",
        description="Run sim/sine_decisions.sp over mismatch samples at every margin corner of the stage, with typical "
                    "and with high resistors and capacitors, and judge each decision against the MDAC's own sample; "
                    "exit status 1 when a decision is out of the correction range.",
    )
    sine.add_argument("netlist", metavar="NETLIST", help="comparator netlist, such as build/extracted/comparator.spice")
    sine.add_argument("--stage", default="stages/stage_1p5b_2msps.toml", help="stage file (TOML)")
    sine.add_argument("--samples", type=int, default=40, help="mismatch samples 1 to N at each corner (default 40)")
    sine.add_argument("--folder", default="build/decisions", help="parent of the run folders")
    sine.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")

    study = commands.add_parser(
        "study",
        help="run a study of the stage and the comparator",
        description="Run one of the tool's studies.",
    )
    studies = study.add_subparsers(dest="study", required=True, metavar="STUDY", parser_class=Parser)
    matching = studies.add_parser(
        "aperture",
        help="match the comparator's sampling network to the MDAC's at every corner",
        description="Model the MDAC switches and the auto-zeroed preamplifier from operating points, then run a step "
        "and a full-scale sine into both sampling networks at every corner.",
    )
    matching.add_argument("stage", metavar="STAGE", help="stage file (TOML)")
    matching.add_argument("--netlist", default="build/netlist/comparator.spice", help="comparator netlist")
    matching.add_argument("--folder", default="build/study/aperture", help="parent of the run folders")
    matching.add_argument("--csv", default="build/study/aperture.csv", help="table to write")
    matching.add_argument("--pending", help="open items; a missed check listed as release:aperture:CHECK:CORNER does not fail")
    matching.add_argument("--jobs", type=int, default=min(6, os.cpu_count() or 1), help="ngspice runs at once")

    size = commands.add_parser(
        "size",
        help="search the comparator's sizes for a stage",
        description="Search the sizes of the space file for the stage: every candidate is rendered and simulated with the "
        "candidate deck and the benches at the corners of the limits file, and the best feasible ones are confirmed over "
        "mismatch samples. The study is kept in an Optuna storage, so a stopped search resumes where it stopped.",
    )
    size.add_argument("stage", metavar="STAGE", help="stage file (TOML)")
    size.add_argument("--space", default="sizing/comparator.space.toml", help="search variables and their ranges")
    size.add_argument("--sizing", default="sizing/comparator.toml", help="sizing that sets every size the space leaves fixed")
    size.add_argument("--method", choices=METHODS, default="tpe", help="Optuna TPE, random search, or SciPy differential evolution")
    size.add_argument("--trials", type=int, default=60, help="trials the study holds when the search ends (default 60)")
    size.add_argument("--seed", type=int, default=1, help="seed of the sampler (default 1)")
    size.add_argument("--study", help="study name (default comparator-METHOD-sSEED)")
    size.add_argument("--storage", help="Optuna storage URL, such as postgresql://HOST/DB (default sqlite in --folder)")
    size.add_argument("--folder", default="build/study", help="run folders, plots and the written sizing")
    size.add_argument("--confirm", type=int, default=3, help="best candidates confirmed over mismatch samples (default 3)")
    size.add_argument("--samples", type=int, default=10, help="mismatch samples of each confirmation (default 10)")
    size.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    size.add_argument("--write", action="store_true",
                      help="replace the --sizing file with the winner and write its t_pre into --clocks")
    size.add_argument("--clocks", default="benches/clocks.sp", help="clock file whose tpre --write sets")
    return parser


def run_sim(arguments):
    margins = load_stage(arguments.stage).margin_corners if arguments.stage else ()
    setting = spice.corner(arguments.corner, extra=margins)
    folder = arguments.folder or f"build/sim/{Path(arguments.deck).stem}_{setting.name}"
    printed = spice.run(arguments.deck, setting, folder, arguments.netlist, flat=arguments.flat, temp=arguments.temp)
    if not printed:
        raise spice.SpiceError(f"{arguments.deck} printed no figure")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def run_render(arguments):
    inputs = {Path(arguments.sizing).resolve(), Path(arguments.template).resolve()}
    netlist, tcl = Path(arguments.netlist).resolve(), Path(arguments.tcl).resolve()
    if netlist == tcl:
        raise RenderError([f"{arguments.netlist}: given as both --netlist and --tcl"])
    for output in (netlist, tcl):
        if output in inputs:
            raise RenderError([f"{output}: an input cannot also be an output"])

    groups = load_sizing(arguments.sizing)
    template = read_template(arguments.template)
    netlist_text = render_netlist(template, groups, arguments.template, arguments.sizing)
    tcl_text = render_tcl(groups, arguments.sizing)
    write_outputs([(arguments.netlist, netlist_text), (arguments.tcl, tcl_text)])


def run_guard_ring(arguments):
    markers = run_deck(arguments.layout, arguments.report, arguments.rules)
    total = sum(len(found) for found in markers.values())
    print("| category | markers |")
    print("| --- | --- |")
    for category, found in markers.items():
        print(f"| {category} | {len(found)} |")
    for category, found in markers.items():
        for value in found:
            print(f"{category}: {value}")
    print(f"guard ring: {total} marker{'' if total == 1 else 's'} in {arguments.report}")
    return EXIT_MARKERS if total else 0


def run_aperture(arguments):
    stage = load_stage(arguments.stage)
    pending = aperture.read_pending(arguments.pending)
    result = aperture.run_study(stage, arguments.netlist, arguments.folder, arguments.jobs)
    aperture.write_csv(result.rows, arguments.csv)
    for line in aperture.table(result.rows, stage.aperture_share):
        print(line)
    print()
    for label, field, largest, magnitude in (
        ("largest equation (2) error", "error_eq2", True, True),
        ("largest magnitude of epsilon", "epsilon", True, True),
        ("slowest auto-zero loop", "tau_autozero", True, False),
        ("slowest MDAC network", "tau_mdac", True, False),
    ):
        print(f"{label}: {aperture.worst(result.rows, field, largest, magnitude)}")
    print()
    lines, passed = aperture.judge(result.checks, pending)
    for line in lines:
        print(line)
    print(f"aperture study: {'pass' if passed else 'FAIL'}; table in {arguments.csv}")
    return 0 if passed else EXIT_MISSED


def run_symmetry(arguments):
    found = symmetry.report(arguments.netlist)
    for line in found.lines():
        print(line)
    print()
    print("| pair | total | twin's total | difference |")
    print("| --- | --- | --- | --- |")
    for (first, second), (total, twin, share) in found.total_shares().items():
        print(f"| {first}/{second} | {total:.3f} fF | {twin:.3f} fF | {100 * share:.2f}% |")
    return 0 if found.met else EXIT_MISSED


def run_decisions(arguments):
    stage = load_stage(arguments.stage)
    results = decisions.sweep(stage, arguments.netlist, arguments.folder, arguments.samples, arguments.jobs)
    for line in decisions.table(results, stage.correction_range * 1e3):
        print(line)
    return EXIT_MISSED if any(found.out_of_range for found in results.values()) else 0


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "render":
            run_render(arguments)
        elif arguments.command == "sim":
            run_sim(arguments)
        elif arguments.command == "guard-ring":
            return run_guard_ring(arguments)
        elif arguments.command == "symmetry":
            return run_symmetry(arguments)
        elif arguments.command == "decisions":
            return run_decisions(arguments)
        elif arguments.command == "study":
            return run_aperture(arguments)
        elif arguments.command == "size":
            from shoalfit import search, sizer

            with search.terminated_as_interrupt():
                return sizer.main(arguments)
    except (SizingError, RenderError, StageError, SpaceError) as error:
        for message in error.messages:
            print(f"shoalfit: error: {message}", file=sys.stderr)
        return EXIT_ERROR
    except (spice.SpiceError, GuardRingError, aperture.ApertureError, SearchError, SizeError, EvaluationError,
            OffsetError, StepError, ToolError, symmetry.SymmetryError, decisions.DecisionError) as error:
        print(f"shoalfit: error: {error}", file=sys.stderr)
        return EXIT_ERROR
    except (KeyboardInterrupt, Interrupted):
        print("shoalfit: interrupted; the study resumes from the stopped trial when it is run again", file=sys.stderr)
        return EXIT_INTERRUPTED
    return 0


if __name__ == "__main__":
    sys.exit(main())
