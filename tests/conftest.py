import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from shoalfit.cli import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
POSTGRES = Path(__file__).parent / "postgres.sh"


def source_environment():
    """The environment with src/ on PYTHONPATH, for a child process that imports shoalfit."""
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), environment.get("PYTHONPATH")]))
    return environment


class Case:
    def __init__(self, folder):
        self.sizing = folder / "small.toml"
        self.template = folder / "small.spice.in"
        shutil.copy(CASES / "small.toml", self.sizing)
        shutil.copy(CASES / "small.spice.in", self.template)
        self.output = folder / "out"
        self.netlist = self.output / "netlist" / "small.spice"
        self.tcl = self.output / "sizing" / "small.tcl"

    def edit(self, path, old, new):
        text = path.read_text()
        assert old in text, f"{old!r} not in {path.name}"
        path.write_text(text.replace(old, new, 1))

    def render(self):
        return main([
            "render", str(self.sizing),
            "--template", str(self.template),
            "--netlist", str(self.netlist),
            "--tcl", str(self.tcl),
        ])


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def render_comparator(sizing, folder):
    """Render the real template with a sizing file into folder and return the netlist path."""
    netlist = folder / "comparator.spice"
    status = main([
        "render", str(sizing),
        "--template", str(ROOT / "cells" / "comparator.spice.in"),
        "--netlist", str(netlist),
        "--tcl", str(folder / "sizing.tcl"),
    ])
    assert status == 0, f"shoalfit render failed on {sizing}"
    return netlist


def latch_that_never_fires(netlist):
    """A copy of a rendered netlist whose latch-tail clock driver has its pfet gate tied to its source, so the latch
    tail never turns on and both outputs stay low."""
    text = Path(netlist).read_text()
    assert text.count("\nxilatd lat_d lat_b vdd vdd ") == 1
    copy = Path(netlist).with_name("latch_never_fires.spice")
    copy.write_text(text.replace("\nxilatd lat_d lat_b vdd vdd ", "\nxilatd lat_d vdd vdd vdd "))
    return copy


@pytest.fixture(scope="session")
def postgres_url():
    """SHOALFIT_POSTGRES_URL, or the URL of a throw-away PostgreSQL server of this pytest worker."""
    url = os.environ.get("SHOALFIT_POSTGRES_URL")
    if url:
        yield url
        return

    # Under root the server runs as nobody, which cannot enter pytest's own temporary folders,
    # so the cluster gets a folder of its own directly in the system's temporary folder.
    folder = Path(tempfile.mkdtemp(prefix="shoalfit-postgres-"))
    started = subprocess.run(["bash", str(POSTGRES), "start", str(folder)], capture_output=True, text=True)
    if started.returncode != 0:
        pytest.fail(f"the PostgreSQL server could not be started: {started.stderr.strip()}", pytrace=False)

    yield started.stdout.strip()

    # the folder of a server that failed is kept with its log
    stopped = subprocess.run(["bash", str(POSTGRES), "stop", str(folder)], capture_output=True, text=True)
    if stopped.returncode != 0:
        pytest.fail(f"the PostgreSQL server in {folder} did not stop: {stopped.stderr.strip()}", pytrace=False)
    shutil.rmtree(folder)
