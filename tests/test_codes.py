# ----------------------------------------------------------------------------
# test_codes.py   Tests of the code checks
# ----------------------------------------------------------------------------
import pytest

from measure.codes import code_from_levels, ideal_code, interval_error
from measure.linearity import MeasureError

T = 5e-9
LSB = T / 32


def test_ideal_codes_at_range_ends():
    assert ideal_code(0.05e-9, T) == 0
    assert ideal_code(1279.95e-9, T) == 8191
    assert ideal_code(2e-9, T) == 12


def test_interval_error_of_an_exact_code():
    assert interval_error(12, 12.5 * LSB, T) == pytest.approx(0.0)


@pytest.mark.parametrize("code, expected", [(10, 2.0), (14, 2.0), (12, 0.0)])
def test_interval_error_either_side(code, expected):
    assert interval_error(code, 12.5 * LSB, T) == pytest.approx(expected)


def test_factor_of_two_in_period_is_seen():
    assert interval_error(12, 12.5 * LSB, 2 * T) > 5


def test_stop_before_laser_fails():
    with pytest.raises(MeasureError):
        ideal_code(-1e-9, T)


def test_code_from_levels_least_bit_first():
    levels = [1.2, 0.0, 1.2] + [0.0] * 10
    assert code_from_levels(levels, 0.6) == 5
    assert code_from_levels(list(reversed(levels)), 0.6) == 2 ** 12 + 2 ** 10


def test_undecided_bit_fails():
    with pytest.raises(MeasureError, match="between"):
        code_from_levels([0.6] + [0.0] * 12, 0.6)


def test_short_word_fails():
    with pytest.raises(MeasureError):
        code_from_levels([0.0] * 12, 0.6)
