# ----------------------------------------------------------------------------
# test_loop.py   Tests of the loop measurements
# ----------------------------------------------------------------------------
import pytest

from measure.linearity import MeasureError
from measure.loop import decisions, dither, largest_step, line_lengths, lock_time

NS = 1e-9
PS = 1e-12


def test_line_length_from_input_and_tap():
    # 24 stages of 150 ps each take 3.6 ns off the pulse, so 32 stages take 4.8 ns
    references = [(10 * NS, 5300 * PS)]
    taps = [(14 * NS, 1700 * PS)]
    (_, length), = line_lengths(references, taps, tap=24)
    assert length == pytest.approx(4800 * PS)


def test_tap_pulse_is_matched_to_its_own_reference():
    references = [(10 * NS, 5300 * PS), (20 * NS, 5300 * PS)]
    taps = [(14 * NS, 1700 * PS), (24 * NS, 1500 * PS)]
    lengths = line_lengths(references, taps, tap=24)
    assert lengths[1][1] - lengths[0][1] == pytest.approx(200 * PS * 32 / 24)


def test_lost_reference_has_no_length():
    lengths = line_lengths([(10 * NS, 5 * NS)], [(30 * NS, 1 * NS)], tap=24)
    assert lengths == [(10 * NS, None)]


def test_dither_with_a_lost_reference_fails():
    lengths = [(t * NS, 5 * NS) for t in range(0, 500, 10)] + [(505 * NS, None)]
    with pytest.raises(MeasureError, match="died"):
        dither(lengths, 0, 1000 * NS)


def test_step_skips_pairs_with_a_lost_reference():
    lengths = [(0, None), (10 * NS, 5000 * PS), (20 * NS, 5010 * PS), (30 * NS, None), (40 * NS, 4900 * PS)]
    assert largest_step(lengths) == pytest.approx(10 * PS)


def test_lock_at_first_reversal():
    marked = decisions([(10 * NS, 5 * NS), (20 * NS, 5 * NS), (50 * NS, 5 * NS)],
                       [(30 * NS, 5 * NS), (40 * NS, 5 * NS)])
    assert [sign for _, sign in marked] == [1, 1, -1, -1, 1]
    assert lock_time(marked) == pytest.approx(30 * NS)


@pytest.mark.parametrize("first", [1, -1])
def test_lock_from_either_side(first):
    up = [(t * NS, 5 * NS) for t in (10, 20, 30)]
    dn = [(40 * NS, 5 * NS)]
    marked = decisions(up, dn) if first == 1 else decisions(dn, up)
    assert [sign for _, sign in marked] == [first, first, first, -first]
    assert lock_time(marked) == pytest.approx(40 * NS)


def test_never_locked_fails():
    with pytest.raises(MeasureError, match="never reversed"):
        lock_time(decisions([(t * NS, 5 * NS) for t in (10, 20, 30)], []))


def test_overlapping_up_and_down_fail():
    with pytest.raises(MeasureError, match="overlap"):
        decisions([(10 * NS, 5 * NS)], [(10.2 * NS, 5 * NS)])


def test_dither_is_peak_to_peak_in_window():
    lengths = [(t * NS, 5000 * PS + (12 * PS if t % 20 else -12 * PS)) for t in range(0, 1000, 10)]
    lengths.insert(0, (-5 * NS, 9000 * PS))
    spread, mean = dither(lengths, 0, 1000 * NS)
    assert spread == pytest.approx(24 * PS)
    assert mean == pytest.approx(5000 * PS, abs=1 * PS)


def test_short_dither_window_fails():
    lengths = [(t * NS, 5 * NS) for t in range(10)]
    with pytest.raises(MeasureError, match="needed"):
        dither(lengths, 0, 10 * NS)


@pytest.mark.parametrize("sequence, expected", [([5000, 5012, 5030, 5025], 18),
                                                ([5025, 5030, 5012, 5000], 18),
                                                ([5000, 4980, 4990], 20)])
def test_largest_step_in_both_orders(sequence, expected):
    lengths = [(index * 10 * NS, value * PS) for index, value in enumerate(sequence)]
    assert largest_step(lengths) == pytest.approx(expected * PS)
