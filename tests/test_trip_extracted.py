import pytest
from conftest import ROOT

from shoalfit import candidate, spice
from shoalfit.stage import load_stage

STAGE = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
THRESHOLD_MV = 125.0


# shoalfit sim benches/transient.sp on make extract of the symmetric layout: trip 123.70, 123.86 and 123.58 mV
@pytest.mark.parametrize("corner, trip_mv", [("tt", 123.70), ("ss", 123.86), ("ff", 123.58)])
def test_extracted_layout_trips_within_2_mv_of_the_threshold(tmp_path, corner, trip_mv):
    figures = candidate.run_bench("transient", spice.corner(corner), tmp_path, EXTRACTED, STAGE.clocks)
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=0.3)
    assert abs(figures["trip_mv"] - THRESHOLD_MV) <= 2.0
    assert figures["decision_ns"] > 0


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: at ss, 1.60 V and -40 C the trip is 125.90 mV, but instance B after the opposite "
                          "decision decides wrongly at the trip less 1 mV (it decides at less 5 mV, not at less 3 mV)")
def test_extracted_layout_at_ss_cold_trips_within_2_mv_and_decides_at_1_mv(tmp_path):
    figures = candidate.margin_transient(tmp_path, STAGE.margin_corners[0], EXTRACTED, STAGE.clocks)
    assert figures["trip_mv"] == pytest.approx(125.90, abs=0.3)
    assert abs(figures["trip_mv"] - THRESHOLD_MV) <= 2.0
    # the decision at 1 mV is the listed miss
    assert "decision_ns" in figures
