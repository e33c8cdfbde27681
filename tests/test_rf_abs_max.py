import pytest

from runs import rf_abs_max


def test_deck_runs_conv_at_the_level_with_the_lo_at_plus_one():
    text = rf_abs_max.body(-7)
    assert ".param prf=-7" in text and ".param plo=1" in text and ".param lo_skew_db=3" in text
    assert "write rf_m7.raw" in text
    assert "ip/bias.sp" not in text and "hbt_nodes.inc" in text


def test_levels_hold_minus_ten_in_three_db_steps():
    assert -10 in rf_abs_max.LEVELS and rf_abs_max.LEVELS[0] < -10
    assert all(b - a == 3 for a, b in zip(rf_abs_max.LEVELS, rf_abs_max.LEVELS[1:]))


@pytest.mark.parametrize("values, expected", [
    ([1.0, 1.2, 1.4, 1.6], -4 + 0.5 * 3),   # halfway between -4 and -1 dBm
    ([1.0, 1.2, 1.3, 1.4], None),            # never reached
    ([1.5, 1.6, 1.7, 1.8], float("-inf")),   # already at the first level
])
def test_crossing_interpolates_between_steps(values, expected):
    levels = [-10, -7, -4, -1]
    found = rf_abs_max.crossing(levels, values)
    assert found == pytest.approx(expected) if expected is not None else found is None
