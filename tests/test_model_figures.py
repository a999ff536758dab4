# ----------------------------------------------------------------------------
# test_model_figures.py   Tests of the line model's figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.linearity import MeasureError, transition_code_widths as code_widths
from measure.model_figures import (averaged_inl, copy_figures, error_pct, fold, follower,
                                   line_shrink, line_span, passing_share, pump_steps, read_columns,
                                   seed_linearity, stage_rows, table_vbias, tap_widths)

CASES = "tests/cases"
POINTS = (0.5, 0.6, 0.7)


def stage_log(shrinks, rises):
    found = {}
    for index, (shrink, rise) in enumerate(zip(shrinks, rises), start=1):
        found[f"stage{index}_shrink"] = [shrink * 1e-12]
        found[f"stage{index}_rise"] = [rise * 1e-12]
    return found


# Stage table

def test_stage_rows_in_ps():
    rows = stage_rows(stage_log([200, 150, 100], [270, 220, 170]), POINTS)
    assert rows == [pytest.approx((0.5, 200, 270)), pytest.approx((0.6, 150, 220)), pytest.approx((0.7, 100, 170))]


@pytest.mark.parametrize("shrinks", [[200, 150, 160], [150, 200, 100]])
def test_shrink_that_does_not_fall_fails(shrinks):
    with pytest.raises(MeasureError, match="does not fall"):
        stage_rows(stage_log(shrinks, [300, 300, 300]), POINTS)


def test_unmeasured_stage_fails():
    found = stage_log([200, 150, 100], [270, 220, 170])
    del found["stage2_rise"]
    with pytest.raises(MeasureError, match="0.6 V"):
        stage_rows(found, POINTS)
    found = stage_log([200, -1e12, 100], [270, 220, 170])
    with pytest.raises(MeasureError, match="0.6 V"):
        stage_rows(found, POINTS)


def test_table_vbias_is_log_linear():
    rows = [(0.5, 200.0, 270.0), (0.6, 100.0, 170.0), (0.7, 50.0, 120.0)]
    assert table_vbias(rows, 100.0) == pytest.approx(0.6)
    assert table_vbias(rows, math.sqrt(200.0 * 100.0)) == pytest.approx(0.55)
    with pytest.raises(MeasureError, match="outside"):
        table_vbias(rows, 300.0)


# Line run

def wave_of(widths, start=1e-9, step=1e-12):
    time = np.arange(0, 12e-9, step)
    wave = {"time": time}
    for tap, width in enumerate(widths, start=1):
        rise = start + 0.1e-9 * tap
        wave[f"v(xl.tap{tap})"] = np.where((time > rise) & (time < rise + width), 1.2, 0.0)
    return wave


def test_tap_widths_from_pulses():
    widths = tap_widths(wave_of([5e-9, 4.9e-9, 0.0]), 0.6, taps=3)
    assert widths[0] == pytest.approx(5000, abs=2)
    assert widths[1] == pytest.approx(4900, abs=2)
    assert widths[2] is None


def test_missing_tap_fails():
    with pytest.raises(MeasureError, match="tap3"):
        tap_widths(wave_of([5e-9, 4.9e-9]), 0.6, taps=3)


def test_span_ends_at_the_deepest_whole_pulse():
    widths = [1000.0 - 30 * tap for tap in range(32)]
    assert line_span(widths) == (1, 24)
    assert line_span([5000.0] * 32) == (1, 32)
    with pytest.raises(MeasureError, match="tap 17"):
        line_span(widths[:10] + [None] * 22)
    with pytest.raises(MeasureError, match="tap 1"):
        line_span([None] + [5000.0] * 31)


def test_line_shrink_is_a_mean_per_stage():
    widths = [5000.0 - 100.0 * tap for tap in range(32)]
    assert line_shrink(widths, 1, 32) == pytest.approx(100.0)
    widths[0] = 5100.0
    assert line_shrink(widths, 1, 32) == pytest.approx(3200.0 / 31)
    with pytest.raises(MeasureError):
        line_shrink(widths, 32, 1)


def test_error_is_against_the_reference():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert error_pct(90.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        error_pct(100.0, -5.0)
    with pytest.raises(MeasureError):
        error_pct(float("nan"), 100.0)


# Code widths and yield

def test_even_transitions_give_equal_codes():
    transitions = [156.25 * j for j in range(1, 33)]
    widths = code_widths(transitions, 30.0, 5000.0)
    assert widths == pytest.approx([156.25] * 32)
    assert seed_linearity(transitions, 30.0, 5000.0) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_one_late_transition_widens_one_code():
    transitions = [156.25 * j for j in range(1, 33)]
    transitions[9] += 50.0
    widths = code_widths(transitions, 30.0, 5000.0)
    assert widths[9] == pytest.approx(206.25)
    assert widths[10] == pytest.approx(106.25)
    dnl, inl = seed_linearity(transitions, 30.0, 5000.0)
    assert dnl == pytest.approx(0.32)
    assert inl == pytest.approx(0.32)


def test_code_widths_follow_a_ones_count():
    forward = [156.25 * j for j in range(1, 33)]
    swapped = forward[:]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert code_widths(swapped, 30.0, 5000.0) == pytest.approx(code_widths(forward, 30.0, 5000.0))


def test_passing_share():
    assert passing_share([0.2, 0.7, 0.5, 0.65], 0.6) == pytest.approx(0.5)
    assert passing_share([0.7, 0.2], 0.6) == passing_share([0.2, 0.7], 0.6) == 0.5
    with pytest.raises(MeasureError):
        passing_share([], 0.6)


def test_averaged_inl_of_a_straight_line_is_zero():
    times = [100.0 * n for n in range(20)]
    assert averaged_inl(times, [3.0 + 0.5 * t / 156.25 for t in times]) == pytest.approx(0.0, abs=1e-12)


def test_averaged_inl_of_a_bump():
    times = [float(n) for n in range(101)]
    means = [0.1 * t + (0.3 if n == 50 else 0.0) for n, t in enumerate(times)]
    assert averaged_inl(times, means) == pytest.approx(0.3 * 100 / 101, rel=1e-3)


def test_averaged_inl_input_checks():
    with pytest.raises(MeasureError, match="rise"):
        averaged_inl([1.0, 2.0, 3.0], [3.0, 2.0, 1.0])
    with pytest.raises(MeasureError, match="match"):
        averaged_inl([1.0, 2.0, 3.0], [1.0, 2.0])


def test_fold_leaves_out_the_end_periods():
    counts = list(range(32 * 4))
    folded = fold(counts)
    assert folded[0] == 32 + 64 and folded[31] == 63 + 95
    with pytest.raises(MeasureError):
        fold(counts[:-1])


# Block runs

def copy_log(count, drives, stages, lows, highs):
    found = {}
    for copy in range(1, count + 1):
        found[f"copy{copy}_drive"] = [drives[copy - 1]]
        found[f"copy{copy}_stage"] = [stages[copy - 1]]
        found[f"copy{copy}_in_low"] = [lows[copy - 1]]
        found[f"copy{copy}_in_high"] = [highs[copy - 1]]
    return found


def test_copy_thresholds_are_referred_to_the_tap():
    found = copy_log(2, [300e-12, 320e-12], [150e-12, 160e-12], [426e-12, 440e-12], [429e-12, 443e-12])
    thresholds, shrinks = copy_figures(found, 2)
    assert thresholds == pytest.approx([127.5, 121.5])
    assert shrinks == pytest.approx([150.0, 160.0])


def test_copy_search_failures():
    found = copy_log(1, [300e-12], [150e-12], [-1], [429e-12])
    with pytest.raises(MeasureError, match="outside its search"):
        copy_figures(found, 1)
    found = copy_log(1, [300e-12], [150e-12], [400e-12], [429e-12])
    with pytest.raises(MeasureError, match="step"):
        copy_figures(found, 1)
    found = copy_log(1, [300e-12], [150e-12], [426e-12], [429e-12])
    found["copy_unread"] = [1.0]
    with pytest.raises(MeasureError, match="not read"):
        copy_figures(found, 1)
    with pytest.raises(MeasureError, match="copy 2"):
        copy_figures(copy_log(1, [3e-10], [1e-10], [4e-10], [4.02e-10]), 2)


def test_pump_steps_are_both_positive():
    found = {"vloop_first": [0.1255], "before_up": [0.1250], "after_up": [0.12526],
             "before_down": [0.12526], "after_down": [0.12504]}
    up, down = pump_steps(found, 0.1255)
    assert up == pytest.approx(0.26e-3)
    assert down == pytest.approx(0.22e-3)
    swapped = found | {"after_up": [0.12474]}
    with pytest.raises(MeasureError, match="pump steps"):
        pump_steps(swapped, 0.1255)


def test_pump_start_off_the_ic_fails():
    found = {"vloop_first": [0.064], "before_up": [0.1250], "after_up": [0.12526],
             "before_down": [0.12526], "after_down": [0.12504]}
    with pytest.raises(MeasureError, match="started"):
        pump_steps(found, 0.126)


def test_follower_time_constant():
    vloop, gain, tau = follower({"vloop_at": [0.125], "follower_gain": [0.95],
                                 "follower_corner": [1 / (2 * math.pi * 1e-9)]})
    assert (vloop, gain) == (0.125, 0.95)
    assert tau == pytest.approx(1000.0)
    with pytest.raises(MeasureError):
        follower({"vloop_at": [0.125], "follower_gain": [-1], "follower_corner": [2e8]})


# Model output files

def test_read_columns():
    assert read_columns(f"{CASES}/model_averaged_short.txt", 2) == [[100.0, 3.25], [200.0, 3.75], [300.0, 4.5]]


@pytest.mark.parametrize("name, match", [("model_averaged_truncated.txt", "cut short"),
                                         ("model_averaged_garbled.txt", "unreadable"),
                                         ("no_such_file.txt", "no such file")])
def test_bad_model_files_fail(name, match):
    with pytest.raises(MeasureError, match=match):
        read_columns(f"{CASES}/{name}", 2)


def test_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="expected"):
        read_columns(f"{CASES}/model_averaged_short.txt", 3)
