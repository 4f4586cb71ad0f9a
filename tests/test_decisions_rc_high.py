import pytest
from decision_samples import decide_within_range, samples


@pytest.mark.parametrize("seed, listed_mv", samples("ss_cold_rc_high"))
def test_extracted_layout_decides_within_the_correction_range_at_ss_cold_with_high_passives(tmp_path, seed, listed_mv):
    decide_within_range(tmp_path, "ss_cold_rc_high", seed, listed_mv)
