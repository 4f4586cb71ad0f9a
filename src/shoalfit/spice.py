"""Corner headers, batch ngspice runs in their own folders, and printed figures."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0),
    "ss": Corner("ss", "ss", 1.60, 100.0),
    "ff": Corner("ff", "ff", 1.95, -40.0),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?i)^\s*error\b|^\s*meas\S*\s.*\bfailed!|simulation\(s\) aborted|timestep too small")


class SpiceError(RuntimeError):
    pass


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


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


def deck_text(template, corner_name, netlist, temp=None, parameters=None):
    lines = template.splitlines()
    if not lines or lines[0].startswith("."):
        raise SpiceError("a deck must begin with its title line")
    setting = corner(corner_name)
    if temp is not None:
        setting = Corner(setting.name, setting.process, setting.vdd, float(temp))
    header = [
        f".lib {model_library()} {setting.process}",
        f".temp {setting.temp:g}",
        f".param vdd={setting.vdd:g}",
        *(f".param {name}={value:.9g}" for name, value in (parameters or {}).items()),
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, corner_name, folder, netlist, flat=False, temp=None, parameters=None):
    """Run one deck at one corner in an emptied folder and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if not Path(deck).is_file():
        raise SpiceError(f"no deck at {deck}")
    if not Path(netlist).is_file():
        raise SpiceError(f"no netlist at {netlist}")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if flat:
        (folder / "flat.spice").write_text(flatten(Path(netlist).read_text()))
        netlist = folder / "flat.spice"
    (folder / "deck.sp").write_text(deck_text(Path(deck).read_text(), corner_name, netlist, temp, parameters))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {result.returncode}"
        raise SpiceError(f"{deck} at {corner_name}: {detail} (log in {folder / 'run.log'})")
    return figures(output)
