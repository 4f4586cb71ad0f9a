"""The steps of one candidate in its own trial folder: render, draw, area, extract and simulate."""

import hashlib
import os
import shutil
import subprocess
import time
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import klayout.db

from shoalfit import aperture, comparator, spice, symmetry
from shoalfit.comparator import Constraint, Evaluation, EvaluationError
from shoalfit.render import RenderError, read_template, render_netlist, render_tcl, write_outputs

ROOT = Path(__file__).resolve().parents[2]
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
LAYOUT_LINK = "layout"


class StepError(RuntimeError):
    """A step that refuses the candidate, with the step's own message as the reason."""

    def __init__(self, step, message):
        super().__init__(f"{step}: {message}")
        self.step = step


@dataclass(frozen=True)
class Cell:
    """What the tool needs of a cell, as paths under the project's root."""

    name: str
    template: str
    layout: str
    config: str
    benches: tuple
    decks: tuple
    clocks: str
    twins: tuple = ()
    clock_nets: tuple = ()

    def netlist(self, folder):
        return Path(folder) / "build" / "netlist" / f"{self.name}.spice"

    def sizes(self, folder):
        return Path(folder) / "build" / "sizing" / f"{self.name}.tcl"

    def gds(self, folder):
        return Path(folder) / "build" / "gds" / f"{self.name}.gds"

    def extracted(self, folder):
        return Path(folder) / "build" / "extracted" / f"{self.name}.spice"

    def configs(self):
        """The signoff configuration and every file that it includes, as paths under the root."""
        found, queue = [], [self.config]
        while queue:
            relative = queue.pop(0)
            if relative in found:
                continue
            path = ROOT / relative
            try:
                data = tomllib.loads(path.read_text())
            except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
                raise StepError("extract", f"{relative}: cannot read the signoff configuration ({error})") from None
            found.append(relative)
            included = data.get("include", [])
            queue += [included] if isinstance(included, str) else list(included)
        return found

    def bench(self, name):
        for bench in self.benches:
            if Path(bench).stem == name:
                return ROOT / bench
        raise EvaluationError(f"the cell {self.name} has no bench {name}")

    def sources(self):
        """Every file that decides a trial's figures, as paths under the root, sorted."""
        layout_folder = ROOT / Path(self.layout).parent
        files = [str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
                 for path in sorted(layout_folder.iterdir()) if path.is_file()]
        files += [self.template, *self.benches, *self.decks, self.clocks, *self.configs()]
        return sorted(set(files))


COMPARATOR = Cell(
    name="comparator",
    template="cells/comparator.spice.in",
    layout="layout/comparator.tcl",
    config="signoff/comparator.toml",
    benches=("benches/transient.sp", "benches/noise.sp", "benches/offset.sp", "benches/kickback.py"),
    decks=("sim/candidate.sp",),
    clocks="benches/clocks.sp",
    twins=symmetry.TWINS,
    clock_nets=symmetry.CLOCKS,
)


def digest(cell=COMPARATOR):
    """The SHA-256 digest of every source of the cell's figures, by its path."""
    files = {}
    for relative in cell.sources():
        try:
            files[relative] = hashlib.sha256((ROOT / relative).read_bytes()).hexdigest()
        except OSError as error:
            raise StepError("render", f"{relative}: cannot read a source of the candidate ({error.strerror})") from None
    return files


def prepare(folder, cell=COMPARATOR):
    """An emptied trial folder that stands for the project's root."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / LAYOUT_LINK).symlink_to(ROOT / Path(cell.layout).parent, target_is_directory=True)
    for relative in cell.configs():
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / relative, target)
    return folder


def render(groups, folder, cell=COMPARATOR, sizing_name="the candidate"):
    """The netlist and the Tcl sizes of a sizing, written into the trial's build folder."""
    template = ROOT / cell.template
    try:
        text = render_netlist(read_template(template), groups, cell.template, sizing_name)
        write_outputs([(cell.netlist(folder), text), (cell.sizes(folder), render_tcl(groups, sizing_name))])
    except RenderError as error:
        raise StepError("render", "; ".join(error.messages)) from None
    return cell.netlist(folder)


class ToolError(RuntimeError):
    """A tool or kit file that a step needs is missing, which stops the search rather than failing one candidate."""


def _tool(name):
    if shutil.which(name) is None:
        raise ToolError(f"{name} is not on PATH")
    return name


def _environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def draw(folder, cell=COMPARATOR):
    """Run the layout script in the trial folder; its GDS, or the script's own message as the reason."""
    folder = Path(folder)
    gds = cell.gds(folder)
    gds.unlink(missing_ok=True)
    environment = _environment()
    rcfile = Path(environment["PDK_ROOT"]) / MAGICRC
    if not rcfile.is_file():
        raise ToolError(f"no Magic start-up file at {rcfile}")
    script = f"{LAYOUT_LINK}/{Path(cell.layout).name}"
    result = subprocess.run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), script],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "draw.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        said = [line for line in result.stderr.splitlines() if line.startswith(f"{script}:")]
        reason = said[-1].removeprefix(f"{script}:").strip() if said else (
            f"Magic stopped with exit status {result.returncode} and wrote no {gds.relative_to(folder)}")
        raise StepError("draw", reason)
    return gds


def area(gds, folder=None):
    """The area in um2 of the bounding box of every layer of the top cell, as KLayout reads the GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise StepError("area", f"no layout at {gds}")
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise StepError("area", f"KLayout can not read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StepError("area", f"{gds} has {len(tops)} top cells, and the area needs one")
    box = tops[0].dbbox()
    if box.empty() or not box.width() * box.height() > 0:
        raise StepError("area", f"{gds}: the top cell {tops[0].name} is empty")
    if folder is not None:
        (Path(folder) / "area.log").write_text(f"{tops[0].name}: {box.width():.3f} um x {box.height():.3f} um\n")
    return box.width() * box.height()


def extract(folder, cell=COMPARATOR):
    """Run `signoff extract` with the trial folder as the project's root; the extracted netlist, or the match's
    message as the reason."""
    folder = Path(folder)
    extracted = cell.extracted(folder)
    extracted.unlink(missing_ok=True)
    result = subprocess.run([_tool("signoff"), "extract", cell.config, cell.name], cwd=folder, env=_environment(),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "extract.log").write_text(output)
    if result.returncode != 0 or not extracted.is_file() or extracted.stat().st_size == 0:
        said = [line for line in output.splitlines() if line.startswith("FAIL")]
        reason = said[0].removeprefix("FAIL").strip() if said else (
            output.strip().splitlines()[-1] if output.strip() else f"exit status {result.returncode}")
        raise StepError("extract", reason)
    return extracted


def drawn(groups, folder, cell=COMPARATOR):
    """Render, draw, measure and extract a sizing in its trial folder: the schematic netlist, the area in um2 and the
    extracted netlist."""
    prepare(folder, cell)
    netlist = render(groups, folder, cell)
    gds = draw(folder, cell)
    return netlist, area(gds, folder), extract(folder, cell)


def mdac_time_constants(stage, corners, folder, netlist, jobs=1):
    """Cs (R_SWG + R_SWI) from .op at each corner; the MDAC does not depend on the candidate."""
    def run(setting):
        figures = spice.run(ROOT / aperture.SWITCH_DECK, setting, Path(folder) / f"{setting.name}_switch", netlist,
                            parameters=aperture.switch_parameters(stage))
        for name in ("swg_r_op", "swi_r_op"):
            if name not in figures:
                raise EvaluationError(f"{aperture.SWITCH_DECK} at {setting.name} printed no {name}")
            aperture.positive_resistance(name, setting.name, figures[name])
        return stage.sampling_capacitance * (figures["swg_r_op"] + figures["swi_r_op"])

    taus = spice.run_parallel([(setting.name, lambda s=setting: run(s)) for setting in corners], jobs)
    return {setting.name: taus[setting.name] for setting in corners}


def write_ammeters(netlist, folder):
    """The netlist with the summing-node ammeters that the candidate deck reads, written into folder."""
    ammeters = Path(folder) / "ammeters.spice"
    ammeters.write_text(aperture.ammeter_netlist(Path(netlist).read_text()))
    return ammeters


def run_candidate(setting, folder, ammeters, stage, timing=None, seed=None, cell=COMPARATOR):
    """The candidate deck at one corner, on a netlist from write_ammeters."""
    return spice.run(ROOT / cell.decks[0], setting, folder, ammeters, parameters=comparator.candidate_parameters(stage),
                     timing=timing, seed=seed)


def run_bench(bench, setting, folder, netlist, timing, cell=COMPARATOR, **options):
    return spice.run(cell.bench(bench), setting, folder, netlist, timing=timing, **options)


def margin_transient(folder, setting, netlist, timing, cell=COMPARATOR):
    """The transient bench at a margin corner, where a wrong decision is a measured miss: its failed measurement of
    the winning edge leaves the trip point printed and no decision time."""
    try:
        return run_bench("transient", setting, folder / f"{setting.name}_transient", netlist, timing, cell)
    except spice.SpiceError as error:
        if "trip_mv" not in error.figures:
            raise
        return {name: value for name, value in error.figures.items() if name != "decision_ns"}


class Clock:
    """Wall-clock seconds of each step, added up in a dict."""

    def __init__(self, seconds):
        self.seconds = seconds

    @contextmanager
    def __call__(self, step):
        start = time.monotonic()
        try:
            yield
        finally:
            self.seconds[step] = self.seconds.get(step, 0.0) + time.monotonic() - start


def first_corner(corners):
    """The typical corner, which a candidate must pass before the others are run."""
    return next((setting for setting in corners if setting.name == comparator.EPSILON_CORNER), corners[0])


def unrun(count):
    return Constraint("unrun", "", float(count), 0.0, "max", "", "corners left unrun after an earlier miss")


def evaluate(groups, t_pre, stage, folder, corners, tau_mdac, jobs=1, limits=None, margins=(), cell=COMPARATOR):
    """A candidate through its steps in order. A sizing that can not be rendered, drawn or matched is infeasible with
    the step's message; a layout above the area row, or whose twins couple unequally to a clock net, runs nothing
    more; the typical corner runs before the others and the margin corners, which run only when every constraint of
    the typical corner is met. A failed run stops the candidate's other runs and makes it infeasible."""
    folder = Path(folder)
    rows = comparator.spec_rows(limits)
    result = Evaluation()
    clock = Clock(result.seconds)
    try:
        timing = comparator.timing_with(t_pre, stage.clocks)
        with clock("render"):
            prepare(folder, cell)
            netlist = render(groups, folder, cell)
        with clock("draw"):
            gds = draw(folder, cell)
        with clock("area"):
            result.area_um2 = area(gds, folder)
    except (StepError, EvaluationError) as error:
        result.reason = str(error)
        return result

    result.constraints = [Constraint(row.name, "layout", result.area_um2, row.limit, "max", row.unit, row.about)
                          for row in rows if row.figure in comparator.CORNERLESS]
    left = len(corners) + len(margins)
    if not all(constraint.met for constraint in result.constraints):
        result.constraints.append(unrun(left))
        return result
    try:
        with clock("extract"):
            extracted = extract(folder, cell)
            twins = symmetry.report(extracted, cell.twins, cell.clock_nets)
    except (StepError, symmetry.SymmetryError) as error:
        result.reason = str(error)
        return result

    # the wiring of the twins is decided by the layout alone, so it is held before any run
    result.figures["layout"] = {"clock_coupling_ff": twins.clock_difference_ff,
                                "total_difference": twins.worst_total()[1][2]}
    result.constraints.append(Constraint("clock_coupling", "layout", twins.clock_difference_ff, symmetry.CLOCK_LIMIT_FF,
                                         "max", "fF", "largest difference between twins' couplings to a clock net"))
    if not all(constraint.met for constraint in result.constraints):
        result.constraints.append(unrun(left))
        return result
    ammeters = write_ammeters(netlist, folder)

    first = first_corner(corners)
    stages = [[first], [setting for setting in corners if setting is not first] + list(margins)]
    for settings in stages:
        if not all(constraint.met for constraint in result.constraints):
            result.constraints.append(unrun(left))
            break
        left -= len(settings)
        if not settings:
            continue
        tasks = []
        for setting in settings:
            tasks.append(((setting.name, "candidate"), lambda s=setting: run_candidate(
                s, folder / f"{s.name}_candidate", ammeters, stage, timing, cell=cell)))
            if setting in margins:
                tasks.append(((setting.name, "transient"),
                              lambda s=setting: margin_transient(folder, s, extracted, timing, cell)))
                continue
            tasks += [((setting.name, bench), lambda s=setting, b=bench: run_bench(
                b, s, folder / f"{s.name}_{b}", extracted, timing, cell)) for bench in ("transient", "noise")]
        try:
            with clock("simulate"):
                printed = spice.run_parallel(tasks, jobs)
            for setting in settings:
                result.constraints += comparator.settled_corner(
                    setting, setting in margins, printed, folder, stage, rows, groups, t_pre, tau_mdac, result.area_um2,
                    result.figures)
        except (spice.SpiceError, EvaluationError, ValueError, ZeroDivisionError) as error:
            result.reason = f"simulate: {error}"
            return result
    return result


def confirm(groups, t_pre, stage, folder, samples=comparator.CONFIRM_SAMPLES, jobs=1, limits=None, cell=COMPARATOR):
    """The offset bench on the extracted layout and the candidate deck over fixed-seed mismatch samples at the
    typical corner. The candidate is drawn and extracted again in the confirmation's own folder."""
    if samples < 2:
        raise EvaluationError(f"a confirmation needs at least two mismatch samples, got {samples}")
    folder = Path(folder)
    limit = next(row.limit for row in comparator.spec_rows(limits) if row.figure == "offset_model_mv")
    try:
        timing = comparator.timing_with(t_pre, stage.clocks)
        netlist, _, extracted = drawn(groups, folder, cell)
    except (StepError, EvaluationError) as error:
        return comparator.Confirmation(limit_mv=limit, reason=str(error))
    ammeters = write_ammeters(netlist, folder)
    setting = spice.corner(comparator.OFFSET_CORNER, limits)
    tasks = []
    for seed in range(1, samples + 1):
        tasks += [
            (("offset", seed), lambda k=seed: run_bench("offset", setting, folder / f"offset_{k}", extracted, timing,
                                                        cell, seed=k)),
            (("candidate", seed), lambda k=seed: run_candidate(
                setting, folder / f"candidate_{k}", ammeters, stage, timing, seed=k, cell=cell)),
        ]
    try:
        printed = spice.run_parallel(tasks, jobs)
        result = comparator.Confirmation(limit_mv=limit)
        for seed in range(1, samples + 1):
            comparator.require(printed[("offset", seed)], ("offset_mv",), f"offset bench, sample {seed}")
            comparator.require(printed[("candidate", seed)], ("load_id", "pair_id", "load_n_id", "pair_n_id"),
                               f"candidate deck, sample {seed}")
            result.offsets_mv.append(printed[("offset", seed)]["offset_mv"])
            result.diode_shares.append(comparator.diode_share(printed[("candidate", seed)]))
    except (spice.SpiceError, EvaluationError) as error:
        return comparator.Confirmation(limit_mv=limit, reason=str(error))
    return result
