"""The 40 mismatch samples of the sine deck at each corner of shoalfit decisions, with the listed misses."""

import pytest
from conftest import ROOT

from shoalfit import decisions
from shoalfit.stage import load_stage

STAGE = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
SAMPLES = 40

# samples that make a decision out of the correction range, the farthest at the given distance from its threshold
# in mV; shoalfit decisions build/extracted/comparator.spice on the layout with the switch wells on the input pins
# made no wrong decision at either corner
MISSES = {
    "ss_cold": {},
    "ss_cold_rc_high": {},
}


def samples(corner):
    missed = MISSES[corner]
    found = []
    for seed in range(1, SAMPLES + 1):
        marks = ()
        if seed in missed:
            marks = pytest.mark.xfail(strict=True, raises=AssertionError,
                                      reason=f"listed miss: a wrong decision {missed[seed]} mV from its threshold")
        found.append(pytest.param(seed, missed.get(seed), marks=marks, id=str(seed)))
    return found


def decide_within_range(folder, corner, seed, listed_mv):
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; make test extracts the layout first"
    setting = next(c for c in decisions.corners(STAGE) if c.name == corner)
    found = decisions.run(STAGE, setting, folder, EXTRACTED, seed)
    assert len(found.decisions) == 10
    # a listed miss of another size is not the listed one
    if listed_mv is not None and found.out_of_range and found.worst_mv != pytest.approx(listed_mv, abs=0.3):
        raise RuntimeError(f"sample {seed} at {corner}: farthest wrong decision {found.worst_mv:.1f} mV, "
                           f"listed {listed_mv} mV")
    assert found.out_of_range == ()
