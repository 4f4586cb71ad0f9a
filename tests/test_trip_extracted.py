import pytest
from conftest import ROOT

from shoalfit import candidate, spice
from shoalfit.stage import load_stage

STAGE = load_stage(ROOT / "stages" / "stage_1p5b_2msps.toml")
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
THRESHOLD_MV = 125.0


# shoalfit sim benches/transient.sp on make extract of the layout with the kick neutralisers: trip 124.19, 124.41 and
# 123.95 mV
@pytest.mark.parametrize("corner, trip_mv", [("tt", 124.19), ("ss", 124.41), ("ff", 123.95)])
def test_extracted_layout_trips_within_2_mv_of_the_threshold(tmp_path, corner, trip_mv):
    figures = candidate.run_bench("transient", spice.corner(corner), tmp_path, EXTRACTED, STAGE.clocks)
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=0.3)
    assert abs(figures["trip_mv"] - THRESHOLD_MV) <= 2.0
    assert figures["decision_ns"] > 0


# shoalfit sim benches/transient.sp --corner ss_cold --stage stages/stage_1p5b_2msps.toml on the same extraction:
# trip 123.40 mV, decision 35.32 ns at 1 mV
def test_extracted_layout_at_ss_cold_trips_within_2_mv_and_decides_at_1_mv(tmp_path):
    figures = candidate.margin_transient(tmp_path, STAGE.margin_corners[0], EXTRACTED, STAGE.clocks)
    assert figures["trip_mv"] == pytest.approx(123.40, abs=0.3)
    assert abs(figures["trip_mv"] - THRESHOLD_MV) <= 2.0
    assert figures["decision_ns"] == pytest.approx(35.32, abs=0.5)
