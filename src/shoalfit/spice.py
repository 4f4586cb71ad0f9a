"""Specification corners, corner headers, batch ngspice runs in their own folders, and printed figures."""

import math
import os
import re
import shutil
import subprocess
import threading
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from shoalfit import clocks

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")
CORNER_NAME = re.compile(r"\w[\w.+-]*\Z")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# the kit's process sections load these typical passive files, which a res/cap corner swaps out
TYPICAL_PASSIVES = ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical")
MISMATCH_OFF = re.compile(r"(?i)\s*\.param\s+MC_MM_SWITCH\s*=\s*0\s*$")
INCLUDE = re.compile(r"(?i)^\s*\.inc(?:lude)?\s+(['\"]?)([^'\"\s]+)\1\s*$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?i)^\s*error\b|^\s*meas\S*\s.*\bfailed!|simulation\(s\) aborted|timestep too small")


# the kit's own ngspice settings, which signoff applies too: nf counts fingers of the total width
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(RuntimeError):
    """A failed run, with the figures that it printed before it failed."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


class Batch:
    """The ngspice processes of one batch, killed together when one run fails or the batch is interrupted."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = set()
        self.stopped = False

    def start(self, arguments, **options):
        with self.lock:
            if self.stopped:
                return None
            process = subprocess.Popen(arguments, **options)
            self.processes.add(process)
            return process

    def finish(self, process):
        with self.lock:
            self.processes.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.processes:
                process.kill()


_batch = threading.local()


def _number(where, entry, key):
    value = entry.get(key)
    if value is None:
        raise SpiceError(f"{where}: {key}: missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiceError(f"{where}: {key}: must be a number, got {value!r}")
    return float(value)


def _limits_corner(path, index, entry):
    if not isinstance(entry, dict):
        raise SpiceError(f"{path}: corner {index}: must be a table")
    name = entry.get("name")
    if not isinstance(name, str) or not CORNER_NAME.match(name):
        raise SpiceError(f"{path}: corner {index}: name: must be made of letters, digits and _ . + -, such as \"tt\", got {name!r}")
    where = f"{path}: corner {name}"
    # stop on a key that design runs would not apply, so that they cannot drift from signoff
    for key in entry:
        if key not in CORNER_KEYS:
            raise SpiceError(f"{where}: {key}: not applied by design runs")
    process = entry.get("process")
    if process not in PROCESSES:
        raise SpiceError(f"{where}: process: must be one of {', '.join(PROCESSES)}, got {process!r}")
    vdd = _number(where, entry, "vdd")
    if vdd <= 0:
        raise SpiceError(f"{where}: vdd: must be positive, got {vdd:g}")
    temp = _number(where, entry, "temp")
    passives = [entry.get(key, "typ") for key in ("res", "cap")]
    for key, value in zip(("res", "cap"), passives):
        if value not in ("typ", *PASSIVES):
            raise SpiceError(f"{where}: {key}: must be one of typ, {', '.join(PASSIVES)}, got {value!r}")
    if (passives[0] == "typ") != (passives[1] == "typ"):
        raise SpiceError(f"{where}: res and cap: the kit moves them together, so give both or neither")
    res, cap = (None, None) if passives[0] == "typ" else passives
    return Corner(name, process, vdd, temp, res, cap)


def corners(limits=None):
    """The specification corners, in the order of the limits file."""
    path = Path(limits or LIMITS)
    if not path.is_file():
        raise SpiceError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: not valid TOML ({error})") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path}: holds no [[corner]] table")
    found = []
    for index, entry in enumerate(entries, 1):
        setting = _limits_corner(path, index, entry)
        if setting.name in [known.name for known in found]:
            raise SpiceError(f"{path}: corner {setting.name}: named twice")
        found.append(setting)
    return found


def corner(name, limits=None, extra=()):
    """The specification corner of that name, or one of the extra corners (margin corners of a stage file)."""
    known = [*corners(limits), *extra]
    for setting in known:
        if setting.name == name:
            return setting
    raise SpiceError(f"unknown corner {name!r}; known: {', '.join(setting.name for setting in known)}")


def as_corner(value):
    """A Corner as given, or the specification corner of that name."""
    return value if isinstance(value, Corner) else corner(value)


def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"no sky130A model library at {library}")
    return library


def flatten(netlist_text):
    """The subcircuit body as top-level lines, so that a deck can reach inner nodes."""
    kept = [line for line in netlist_text.splitlines() if not re.match(r"(?i)\s*\.(subckt|ends)\b", line)]
    if len(kept) == len(netlist_text.splitlines()):
        raise SpiceError("the netlist holds no subcircuit to flatten")
    return "\n".join(kept) + "\n"


def model_lines(setting, seed=None):
    """The cards that load the kit's models at one corner, with the kit's own device mismatch when seeded."""
    library = model_library()
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise SpiceError(f"seed: must be a whole number of 0 or more, got {seed!r}")
    if setting.res is None and seed is None:
        return [f".lib {library} {setting.process}"]

    # The kit pairs its passive corners with typical transistors only, and keeps its mismatch switch in the
    # process section, so that section is written out with its typical resistor and capacitor files swapped
    # (as signoff does) or with the switch turned on.
    found = re.search(rf"^\.lib {setting.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise SpiceError(f"{library} has no section {setting.process}")
    swaps = {}
    if setting.res is not None:
        corner_files = (f"parameters_res_{setting.res}", f"parameters_cap_{setting.cap}", f"res_{setting.res}__cap_{setting.cap}")
        swaps = dict(zip(TYPICAL_PASSIVES, corner_files))
    swapped, switched, lines = set(), False, []
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        card = words[0].lower()
        if card == ".lib":
            raise SpiceError(f"{library}: section {setting.process} calls another section, which is not written out")
        if card in (".inc", ".include"):
            if len(words) != 2:
                raise SpiceError(f"{library}: section {setting.process}: cannot read {line.strip()!r}")
            name = words[1].strip("\"'")
            for typical, corner_file in swaps.items():
                if typical in name:
                    name = name.replace(typical, corner_file)
                    swapped.add(typical)
            include = library.parent / name
            if not include.is_file():
                raise SpiceError(f"{library}: section {setting.process}: no file {include}")
            lines.append(f".include {include}")
        elif seed is not None and MISMATCH_OFF.match(line):
            lines.append(".param MC_MM_SWITCH=1")
            switched = True
        else:
            lines.append(line)
    missing = [typical for typical in swaps if typical not in swapped]
    if missing:
        raise SpiceError(f"{library}: section {setting.process} loads no {', '.join(missing)} to swap for {setting.name}")
    if seed is not None:
        if not switched:
            raise SpiceError(f"{library}: section {setting.process} has no line .param MC_MM_SWITCH=0 to turn on mismatch")
        lines.insert(0, f".option seed={seed}")
    return lines


def project_includes(lines, timing=None):
    """Deck lines with each relative .include taken from the project's root, as signoff does, and the clock file
    replaced by the given timing."""
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match or Path(match.group(2)).is_absolute():
            found.append(line)
            continue
        path = ROOT / match.group(2)
        if not path.is_file():
            raise SpiceError(f"the deck includes {match.group(2)}, which is not in {ROOT}")
        if timing is not None and path.resolve() == clocks.CLOCKS.resolve():
            found += timing.text().splitlines()
        else:
            found.append(f".include {path}")
    return found


def deck_text(template, corner, netlist, temp=None, parameters=None, seed=None, timing=None):
    lines = template.splitlines()
    if not lines or lines[0].startswith("."):
        raise SpiceError("a deck must begin with its title line")
    setting = as_corner(corner)
    header = [
        *model_lines(setting, seed),
        f".temp {setting.temp if temp is None else float(temp):g}",
        f".param vdd={setting.vdd:g}",
        *(f".param {name}={value:.9g}" for name, value in (parameters or {}).items()),
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join([lines[0], *header, *project_includes(lines[1:], timing)]) + "\n"


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, corner, folder, netlist, flat=False, temp=None, parameters=None, seed=None, timing=None):
    """Run one deck at one corner (a Corner or the name of a specification corner) in an emptied folder.

    With a seed, every device takes the kit's own mismatch, and the same seed gives the same sample. A timing
    (clocks.Clocks) takes the place of benches/clocks.sp in the deck.
    """
    setting = as_corner(corner)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if not Path(deck).is_file():
        raise SpiceError(f"no deck at {deck}")
    if not Path(netlist).is_file():
        raise SpiceError(f"no netlist at {netlist}")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if flat:
        (folder / "flat.spice").write_text(flatten(Path(netlist).read_text()))
        netlist = folder / "flat.spice"
    (folder / "deck.sp").write_text(deck_text(Path(deck).read_text(), setting, netlist, temp, parameters, seed, timing))
    batch = getattr(_batch, "current", None) or Batch()
    process = batch.start(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, stdin=subprocess.DEVNULL)
    if process is None:
        raise SpiceError(f"{deck} at {setting.name}: not started, because another run of its batch failed")
    try:
        stdout, stderr = process.communicate()
    finally:
        batch.finish(process)
    output = stdout + stderr
    (folder / "run.log").write_text(output)
    if batch.stopped:
        raise SpiceError(f"{deck} at {setting.name}: stopped, because another run of its batch failed")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if process.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {process.returncode}"
        raise SpiceError(f"{deck} at {setting.name}: {detail} (log in {folder / 'run.log'})", figures(output))
    return figures(output)


def run_parallel(tasks, jobs, progress=None):
    """Run (label, function) pairs on a pool of workers and return their results by label. The first failure, or an
    interrupt, kills the batch's other ngspice runs and is raised."""
    batch = Batch()

    def call(function):
        _batch.current = batch
        try:
            return function()
        finally:
            _batch.current = None

    results = {}
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    futures = {}
    try:
        futures = {pool.submit(call, function): label for label, function in tasks}
        order = {future: index for index, future in enumerate(futures)}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in sorted(done, key=order.get):
                error = future.exception()
                if error is not None:
                    raise error
                results[futures[future]] = future.result()
                if progress is not None:
                    progress.step(futures[future])
    except BaseException:
        batch.stop()
        for future in futures:
            future.cancel()
        raise
    finally:
        pool.shutdown(wait=True)
    return results
