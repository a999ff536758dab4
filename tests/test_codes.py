# ----------------------------------------------------------------------------
# test_codes.py   Tests of the code checks
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.codes import code_from_levels, ideal_code, interval_error, read_conversion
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


def conversion_wave(codes, valid_at, flag=None):
    """Two registered codes: the first until 5 ns, the second after."""
    time = np.linspace(0, 20e-9, 2001)
    wave = {"time": time, "v(valid)": np.zeros_like(time), "v(ovf)": np.zeros_like(time),
            "v(err)": np.zeros_like(time)}
    for at in valid_at:
        wave["v(valid)"][(time > at) & (time < at + 2e-9)] = 1.2
    for bit in range(13):
        levels = [1.2 * ((code >> bit) & 1) for code in codes]
        wave[f"v(code{bit})"] = np.where(time < 5e-9, levels[0], levels[1])
    if flag:
        wave[f"v({flag})"][time > 10e-9] = 1.2
    return wave


def test_conversion_read_after_the_stop():
    wave = conversion_wave([37, 4100], [2e-9, 11e-9])
    assert read_conversion(wave, 1e-9, 0.6) == 37
    assert read_conversion(wave, 6e-9, 0.6) == 4100


@pytest.mark.parametrize("flag", ["ovf", "err"])
def test_conversion_with_a_flag_fails(flag):
    with pytest.raises(MeasureError, match=flag):
        read_conversion(conversion_wave([37, 4100], [11e-9], flag), 6e-9, 0.6)


def test_conversion_without_valid_fails():
    with pytest.raises(MeasureError, match="no valid"):
        read_conversion(conversion_wave([37, 4100], [2e-9]), 6e-9, 0.6)


def test_conversion_with_a_missing_bit_fails():
    wave = conversion_wave([37, 4100], [11e-9])
    del wave["v(code12)"]
    with pytest.raises(MeasureError, match="code12"):
        read_conversion(wave, 6e-9, 0.6)


def test_conversion_at_the_end_of_the_run_fails():
    with pytest.raises(MeasureError, match="ends"):
        read_conversion(conversion_wave([37, 4100], [19.8e-9]), 6e-9, 0.6)
