import shutil
import subprocess
from pathlib import Path

import pytest

from shoalfit.cli import main

ROOT = Path(__file__).parent.parent
FAULTS = ROOT / "tests/faults"
MIS_SIZED_PAIR = FAULTS / "mis_sized_pair.patch"
AZ_SWITCH_OPEN = FAULTS / "az_switch_open.patch"


class PatchError(RuntimeError):
    pass


def tracked_copy(folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    names = [name for name in listed.decode().split("\0") if name]
    if not names:
        raise PatchError("git ls-files listed no files")
    for name in names:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target, follow_symlinks=False)
    return folder


def apply(patch, folder):
    # No fuzz, so that a patch which has drifted from the design fails here and not later in signoff.
    result = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
        cwd=folder, capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise PatchError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")


def preamble(patch):
    lines = []
    for line in patch.read_text().splitlines():
        if line.startswith(("--- ", "diff ")):
            break
        lines.append(line)
    return lines


def says_deliberate(patch):
    return "deliberate test bug" in " ".join(preamble(patch)).lower()


def devices(folder):
    """Rendered netlist of the copy, as instance name to (nets, parameters)."""
    status = main([
        "render", str(folder / "sizing/comparator.toml"),
        "--template", str(folder / "cells/comparator.spice.in"),
        "--netlist", str(folder / "build/netlist/comparator.spice"),
        "--tcl", str(folder / "build/sizing/comparator.tcl"),
    ])
    if status != 0:
        raise PatchError(f"shoalfit render failed in {folder}")
    found = {}
    for line in (folder / "build/netlist/comparator.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (nets, parameters)
    return found


def pair_at_minimum(found):
    return all(found[name][1] == {"w": "0.42", "l": "0.15", "nf": "1"} for name in ("xpairp", "xpairn"))


def az_gates_tied(found):
    # nets are drain, gate, source, body
    return found["xazpn"][0][1] == "vss" and found["xazpp"][0][1] == "vdd"


def changed(clean, faulted):
    return sorted(name for name in clean.keys() | faulted.keys() if clean.get(name) != faulted.get(name))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return devices(tracked_copy(tmp_path_factory.mktemp("clean")))


@pytest.mark.parametrize("patch", [MIS_SIZED_PAIR, AZ_SWITCH_OPEN], ids=lambda path: path.stem)
def test_patch_begins_by_saying_it_is_a_deliberate_test_bug(patch):
    assert preamble(patch) and says_deliberate(patch)


def test_patch_without_the_preamble_is_refused(tmp_path):
    bare = tmp_path / "bare.patch"
    text = MIS_SIZED_PAIR.read_text()
    bare.write_text(text[text.index("--- "):])
    assert not says_deliberate(bare)


def test_mis_sized_pair_sets_only_the_pair_to_minimum_size(tmp_path, clean):
    folder = tracked_copy(tmp_path)
    apply(MIS_SIZED_PAIR, folder)
    faulted = devices(folder)
    assert pair_at_minimum(faulted) and not pair_at_minimum(clean)
    assert changed(clean, faulted) == ["xpairn", "xpairp"]


def test_az_switch_open_ties_off_only_the_xp_switch(tmp_path, clean):
    folder = tracked_copy(tmp_path)
    apply(AZ_SWITCH_OPEN, folder)
    faulted = devices(folder)
    assert az_gates_tied(faulted) and not az_gates_tied(clean)
    assert changed(clean, faulted) == ["xazpn", "xazpp"]
    assert faulted["xaznn"][0][1] == "p1e_d" and faulted["xaznp"][0][1] == "p1e_b"

    layout = (folder / "layout/comparator.tcl").read_text()
    assert "gate_strap xazpn" not in layout and "gate_strap xazpp" not in layout
    assert "gate_strap xaznn p1e_d" in layout and "gate_strap xaznp p1e_b" in layout


def test_patch_that_has_drifted_does_not_apply(tmp_path):
    drifted = tmp_path / "drifted.patch"
    text = MIS_SIZED_PAIR.read_text()
    assert text.count("\n [mos.pair]\n") == 1
    drifted.write_text(text.replace("\n [mos.pair]\n", "\n [mos.pairs]\n"))
    with pytest.raises(PatchError, match="does not apply"):
        apply(drifted, tracked_copy(tmp_path / "copy"))


def test_missing_patch_does_not_apply(tmp_path):
    with pytest.raises(PatchError, match="does not apply"):
        apply(FAULTS / "no_such.patch", tracked_copy(tmp_path))
