import os
import shutil
from pathlib import Path

import pytest

from shoalfit.cli import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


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
