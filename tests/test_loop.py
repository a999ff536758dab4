# ----------------------------------------------------------------------------
# test_loop.py   Tests of the loop measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.linearity import MeasureError
from measure.loop import (decisions, dither, idle_shift, largest_correction_step, line_lengths, lock_time,
                          pump_steps, release_time, worst_shift)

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


# Release

def _preset(corners):
    """preset rising with a 20 ns supply ramp, then the given (time, level) corners."""
    points = [(0.0, 0.0), (20e-9, 1.2)] + corners + [(100e-9, corners[-1][1] if corners else 1.2)]
    time = np.arange(0.0, 100e-9, 10e-12)
    return time, np.interp(time, [at for at, _ in points], [level for _, level in points])


def test_release_at_the_fall_of_preset():
    time, value = _preset([(60e-9, 1.2), (60.1e-9, 0.0)])
    assert release_time(time, value, 0.6) == pytest.approx(60.05e-9, abs=1e-12)


def test_preset_that_never_falls_fails():
    time, value = _preset([])
    with pytest.raises(MeasureError, match="never fell"):
        release_time(time, value, 0.6)


def test_preset_that_falls_twice_fails():
    time, value = _preset([(40e-9, 1.2), (40.1e-9, 0.0), (60e-9, 0.0), (60.1e-9, 1.2), (70e-9, 1.2), (70.1e-9, 0.0)])
    with pytest.raises(MeasureError, match="2 times"):
        release_time(time, value, 0.6)


# Step at most one correction apart

def _series(values):
    return [(index * 10 * NS, None if value is None else value * PS) for index, value in enumerate(values)]


def test_step_counts_the_release_pair():
    # no correction before the second reference, and its 100 ps change counts
    lengths = _series([5100, 5000, 5012, 5030, 5025])
    corrections = [15 * NS, 25 * NS, 35 * NS]
    assert largest_correction_step(lengths, corrections, 12 * NS) == pytest.approx(100 * PS)


@pytest.mark.parametrize("values, expected", [([5000, 5012, 5030, 5025], 18), ([5025, 5030, 5012, 5000], 18)])
def test_correction_step_in_both_orders(values, expected):
    corrections = [5 * NS, 15 * NS, 25 * NS]
    assert largest_correction_step(_series(values), corrections, 12 * NS) == pytest.approx(expected * PS)


def test_step_skips_two_corrections_and_lost_references():
    lengths = _series([5000, 5060, 5070, None, 5000, 5004])
    corrections = [4 * NS, 6 * NS, 15 * NS, 25 * NS, 35 * NS, 45 * NS]
    assert largest_correction_step(lengths, corrections, 12 * NS) == pytest.approx(10 * PS)


def test_correction_placed_by_its_middle():
    # a pump pulse that starts 0.2 ns before the second reference belongs after
    # it, so the first pair holds one correction and not two
    lengths = _series([5000, 5040, 5045])
    start, width = 10 * NS - 0.2 * NS, 10 * NS
    assert largest_correction_step(lengths, [5 * NS, start + width / 2], 12 * NS) == pytest.approx(40 * PS)


def test_step_across_an_idle_is_left_out():
    # one correction lies between the probe and the first reference after an idle
    lengths = [(0.0, 5000 * PS), (10 * NS, 5010 * PS), (80 * NS, 5060 * PS), (90 * NS, 5066 * PS)]
    corrections = [5 * NS, 15 * NS, 85 * NS]
    assert largest_correction_step(lengths, corrections, 12 * NS) == pytest.approx(10 * PS)


def test_no_pair_one_correction_apart_fails():
    with pytest.raises(MeasureError, match="one correction"):
        largest_correction_step(_series([5000, 5010]), [3 * NS, 6 * NS], 12 * NS)


# Idle shift

@pytest.mark.parametrize("after, expected", [(5012, 12), (4988, -12)])
def test_idle_shift_sign(after, expected):
    lengths = _series([5020, 5000, after, 5030])
    assert idle_shift(lengths, 12 * NS, 18 * NS) == pytest.approx(expected * PS)


def test_idle_shift_without_a_reference_after_fails():
    with pytest.raises(MeasureError, match="both sides"):
        idle_shift(_series([5000, 5010]), 12 * NS, 18 * NS)


def test_idle_shift_with_a_lost_reference_fails():
    with pytest.raises(MeasureError, match="died"):
        idle_shift(_series([5000, None, 5010]), 12 * NS, 18 * NS)


@pytest.mark.parametrize("shifts", [[5 * PS, -12 * PS, 8 * PS], [8 * PS, -12 * PS, 5 * PS]])
def test_worst_shift_keeps_its_sign(shifts):
    assert worst_shift(shifts) == pytest.approx(-12 * PS)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_shift([])


# Pump steps

def _staircase(signs, up, down, period=10 * NS, gap_after=None):
    """Loop node stepping at each correction, which starts at every slot edge."""
    starts, at = [], 20 * NS
    for index, _ in enumerate(signs):
        starts.append(at)
        at += period * (5 if index == gap_after else 1)
    time = np.arange(0.0, at + 20 * NS, 0.05 * NS)
    vloop = np.full_like(time, 0.5)
    for start, sign in zip(starts, signs):
        vloop += np.clip((time - start) / (5 * NS), 0, 1) * (up if sign > 0 else down)
    return time, vloop, list(zip(starts, signs))


@pytest.mark.parametrize("signs", [[1, -1, 1, -1, 1, -1], [-1, 1, -1, 1, -1, 1]])
def test_pump_steps_in_both_orders(signs):
    time, vloop, marked = _staircase(signs, 0.3e-3, -0.1e-3)
    up, down = pump_steps(time, vloop, marked, spacing=12 * NS)
    assert up == pytest.approx(0.3e-3, rel=1e-3)
    assert down == pytest.approx(-0.1e-3, rel=1e-3)


def test_pump_step_across_an_idle_is_left_out():
    # a 0.5 mV droop during the idle would count as a down step if it were kept
    time, vloop, marked = _staircase([1, -1, 1, -1, 1], 0.2e-3, -0.2e-3, gap_after=1)
    vloop = vloop - 0.5e-3 * ((time > 35 * NS) & (time < 60 * NS)) * (time - 35 * NS) / (25 * NS)
    vloop[time >= 60 * NS] -= 0.5e-3
    up, down = pump_steps(time, vloop, marked, spacing=12 * NS)
    assert down == pytest.approx(-0.2e-3, rel=1e-3)


def test_pump_steps_of_one_sign_only_fail():
    time, vloop, marked = _staircase([1, 1, 1], 0.2e-3, -0.2e-3)
    with pytest.raises(MeasureError, match="0 down"):
        pump_steps(time, vloop, marked, spacing=12 * NS)
