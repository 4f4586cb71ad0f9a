import os
import shutil
import subprocess

import pytest
from conftest import ROOT

VENV_COMMAND = "python3 -m venv .venv"
INSTALL_COMMAND = '.venv/bin/pip install -e ".[test]"'


def make_environment(home):
    """The environment of a fresh shell with an empty HOME, without the make variables of a calling make."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "SHOALFIT", "VIRTUAL_ENV", "PYTHONPATH")}
    environment["HOME"] = str(home)
    return environment


def make(copy, *arguments, timeout=60):
    return subprocess.run(["make", *arguments], cwd=copy, env=make_environment(copy.parent / "home"),
                          capture_output=True, text=True, timeout=timeout)


def fresh_copy(folder):
    """The tracked files of the work tree, as they are now, without .venv or build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert listed.returncode == 0, f"git ls-files in {ROOT}: {listed.stderr}"
    copy = folder / "shoalfit"
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        # a tracked file that another edit has just removed is left out, as a clone of that tree would
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    (folder / "home").mkdir()
    assert (copy / "Makefile").is_file() and (copy / "pyproject.toml").is_file()
    assert not (copy / ".venv").exists()
    return copy


def test_make_test_creates_the_venv_when_it_is_missing(tmp_path):
    copy = fresh_copy(tmp_path)
    result = make(copy, "-n", "test")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert VENV_COMMAND in lines
    assert any(line.startswith(INSTALL_COMMAND) for line in lines)
    assert lines.index(VENV_COMMAND) < min(index for index, line in enumerate(lines) if ".venv/bin/shoalfit render" in line)


@pytest.mark.parametrize("tool, creates", [
    (None, True),
    ("{copy}/.venv/bin/shoalfit", True),
    ("/opt/elsewhere/shoalfit", False),
])
def test_tool_rules_wait_for_the_venv_only_when_the_tool_is_taken_from_it(tmp_path, tool, creates):
    copy = fresh_copy(tmp_path)
    arguments = ["-n", "netlist"] + ([f"SHOALFIT={tool.format(copy=copy)}"] if tool else [])
    result = make(copy, *arguments)
    assert result.returncode == 0, result.stderr
    assert (VENV_COMMAND in result.stdout.splitlines()) == creates
    assert not (copy / ".venv").exists()


def test_venv_rule_installs_a_working_tool(tmp_path):
    copy = fresh_copy(tmp_path)
    result = make(copy, "venv", timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    tool = subprocess.run([str(copy / ".venv/bin/shoalfit"), "--help"], capture_output=True, text=True, timeout=60)
    assert tool.returncode == 0, tool.stderr
    assert "render" in tool.stdout and "sim" in tool.stdout and "size" in tool.stdout

    # the install is editable, so the tool runs the copy's own source
    where = subprocess.run([str(copy / ".venv/bin/python"), "-c", "import shoalfit, pytest; print(shoalfit.__file__)"],
                           capture_output=True, text=True, timeout=60)
    assert where.returncode == 0, where.stderr
    assert where.stdout.strip() == str(copy / "src" / "shoalfit" / "__init__.py")

    rendered = make(copy, "netlist")
    assert rendered.returncode == 0, rendered.stderr
    assert (copy / "build/netlist/comparator.spice").is_file()

    again = make(copy, "-n", "test")
    assert again.returncode == 0, again.stderr
    assert VENV_COMMAND not in again.stdout.splitlines()
    # one pytest worker for each core that this process may use
    workers = len(os.sched_getaffinity(0))
    assert f".venv/bin/python -m pytest -q -rx -n {workers} --dist loadfile tests" in again.stdout.splitlines()
