import subprocess
import sys

from conftest import source_environment


def run_module(*arguments, cwd):
    return subprocess.run(
        [sys.executable, "-m", "shoalfit", *arguments],
        cwd=cwd, env=source_environment(), capture_output=True, text=True, timeout=60,
    )


def test_bad_sizing_exits_2(case):
    case.edit(case.sizing, "l = 0.5", "l = -0.5")
    result = run_module(
        "render", str(case.sizing), "--template", str(case.template),
        "--netlist", str(case.netlist), "--tcl", str(case.tcl),
        cwd=case.sizing.parent,
    )
    assert result.returncode == 2
    assert result.stderr.startswith("shoalfit: error: ")
    assert "mos.pair.l" in result.stderr
    assert result.stdout == ""
    assert not case.output.exists()


def test_missing_option_exits_2(case):
    result = run_module("render", str(case.sizing), cwd=case.sizing.parent)
    assert result.returncode == 2
    assert "shoalfit: error: " in result.stderr


def test_good_sizing_exits_0(case):
    result = run_module(
        "render", str(case.sizing), "--template", str(case.template),
        "--netlist", str(case.netlist), "--tcl", str(case.tcl),
        cwd=case.sizing.parent,
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert case.netlist.exists() and case.tcl.exists()
