# ----------------------------------------------------------------------------
# test_linearity.py   Tests of the DNL and INL code
# ----------------------------------------------------------------------------
import math

import pytest

from measure.linearity import (MeasureError, dnl_inl, dnl_inl_from_histogram, fine_code_widths,
                               read_histogram, worst)

CASES = "tests/cases"


# Known widths

def test_equal_widths_are_linear():
    dnl, inl = dnl_inl([156.25] * 32)
    assert worst(dnl) == pytest.approx(0.0, abs=1e-12)
    assert worst(inl) == pytest.approx(0.0, abs=1e-12)


def test_one_wide_code():
    # code 3 is twice as wide as the other seven: mean 9/8, so DNL = 2/(9/8) - 1
    widths = [1.0] * 8
    widths[3] = 2.0
    dnl, inl = dnl_inl(widths)
    assert dnl[3] == pytest.approx(7 / 9)
    assert dnl[0] == pytest.approx(-1 / 9)
    assert inl[4] == pytest.approx(3 * (-1 / 9) + 7 / 9)
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0)


def test_sign_of_a_narrow_code():
    widths = [1.0] * 4 + [0.5] + [1.0] * 3
    dnl, _ = dnl_inl(widths)
    assert dnl[4] < 0
    assert min(dnl) == dnl[4]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_unequal_widths_in_both_orders(order):
    widths = [1.0, 1.2, 0.7, 1.1]
    if order == "falling":
        widths.reverse()
    dnl, inl = dnl_inl(widths)
    assert worst(dnl) == pytest.approx(0.3 / 1.0)
    assert max(dnl) == pytest.approx(0.2)
    assert worst(inl) == pytest.approx(0.2)


@pytest.mark.parametrize("values, expected", [([0.1, -0.4, 0.2], 0.4), ([-0.4, 0.1, 0.2], 0.4),
                                              ([0.2, 0.1, -0.4], 0.4), ([0.5, -0.1], 0.5)])
def test_worst_is_largest_magnitude(values, expected):
    assert worst(values) == pytest.approx(expected)


# Boundary code

def test_boundary_code_takes_delta():
    widths = fine_code_widths([156.25] * 32, 23.0)
    assert widths[0] == pytest.approx(133.25)
    assert widths[1:] == [156.25] * 31


def test_negative_delta_widens_boundary_code():
    widths = fine_code_widths([156.0] * 32, -10.0)
    assert widths[0] == pytest.approx(166.0)
    dnl, _ = dnl_inl(widths)
    assert dnl[0] > 0


def test_boundary_dnl_matches_formula():
    # 32 s = T + delta, so the boundary code's DNL is -31 delta / T
    period = 5000.0
    delta = 40.0
    widths = fine_code_widths([(period + delta) / 32] * 32, delta)
    dnl, _ = dnl_inl(widths)
    assert dnl[0] == pytest.approx(-31 * delta / period)


def test_unlocked_line_fails():
    with pytest.raises(MeasureError):
        fine_code_widths([10.0] * 32, 20.0)


# Latch thresholds and the capture point

S = 156.25


def test_neighbours_threshold_difference_moves_one_transition():
    thresholds = [0.0] * 32
    thresholds[4] = 10.0
    widths = fine_code_widths([S] * 32, 0.0, thresholds)
    assert widths[4] == pytest.approx(S + 10.0)
    assert widths[5] == pytest.approx(S - 10.0)
    assert widths[:4] + widths[6:] == pytest.approx([S] * 30)


def test_common_threshold_changes_nothing():
    assert fine_code_widths([S] * 32, 12.0, [37.0] * 32) == pytest.approx(fine_code_widths([S] * 32, 12.0))


def test_latch_32_threshold_moves_the_boundary_codes():
    # the lock holds latch 32's transition at one period, so the others move
    thresholds = [0.0] * 31 + [10.0]
    widths = fine_code_widths([S] * 32, 5.0, thresholds)
    assert widths[0] == pytest.approx(S - 5.0 - 10.0)
    assert widths[31] == pytest.approx(S + 10.0)


def test_capture_point_inside_the_boundary_code_changes_nothing():
    for capture in (0.0, 60.0, S - 23.0):
        assert fine_code_widths([S] * 32, 23.0, capture_ps=capture) == pytest.approx(fine_code_widths([S] * 32, 23.0))


def test_late_capture_point_widens_code_31_and_narrows_code_30():
    # the review's case: 260 ps of lead gives code 31 260 ps and code 30 52 ps
    widths = fine_code_widths([S] * 32, 0.0, capture_ps=260.0)
    assert widths[0] == pytest.approx(260.0)
    assert widths[1] == pytest.approx(2 * S - 260.0)
    assert widths[2:] == pytest.approx([S] * 30)


def test_negative_capture_point_widens_code_31_and_narrows_code_0():
    widths = fine_code_widths([S] * 32, 10.0, capture_ps=-20.0)
    assert widths[0] == pytest.approx(S - 10.0 + 20.0)
    assert widths[31] == pytest.approx(S - 20.0)


def test_widths_fill_one_period():
    shrinks = [S + 3.0 * math.sin(index) for index in range(32)]
    thresholds = [5.0 * math.cos(3 * index) for index in range(32)]
    delta = sum(shrinks) - 5000.0
    for capture in (-30.0, 0.0, 50.0, 200.0):
        widths = fine_code_widths(shrinks, delta, thresholds, capture)
        assert sum(widths) == pytest.approx(5000.0)


def test_latch_out_of_order_counts_in_order():
    # latch 5 sets after latch 6, and the ones count takes them in order
    thresholds = [0.0] * 32
    thresholds[4] = S + 20.0
    widths = fine_code_widths([S] * 32, 0.0, thresholds)
    assert widths[4:7] == pytest.approx([2 * S, 20.0, S - 20.0])


def test_threshold_count_must_match():
    with pytest.raises(MeasureError, match="thresholds"):
        fine_code_widths([S] * 32, 0.0, [0.0] * 31)


# Histograms

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_histogram_with_known_unequal_bins(order):
    counts = [1000, 1000, 500, 1500, 1000, 1000, 1000, 1000]
    if order == "falling":
        counts.reverse()
    dnl, inl = dnl_inl_from_histogram(counts)
    assert worst(dnl) == pytest.approx(0.5)
    assert min(dnl) == pytest.approx(-0.5)
    assert max(dnl) == pytest.approx(0.5)
    assert worst(inl) == pytest.approx(0.5)


def test_histogram_file(tmp_path):
    counts = read_histogram(f"{CASES}/histogram_unequal.txt")
    assert counts == [100, 100, 50, 150, 100, 100, 120, 80]
    dnl, _ = dnl_inl_from_histogram(counts)
    assert dnl[2] == pytest.approx(-0.5)


def test_truncated_histogram_fails():
    with pytest.raises(MeasureError, match="cut short"):
        read_histogram(f"{CASES}/histogram_truncated.txt")


def test_garbled_histogram_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        read_histogram(f"{CASES}/histogram_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_histogram(tmp_path / "absent.txt")


def test_empty_or_bad_input_fails():
    with pytest.raises(MeasureError):
        dnl_inl([])
    with pytest.raises(MeasureError):
        dnl_inl([1.0, float("nan")])
    with pytest.raises(MeasureError):
        dnl_inl_from_histogram([0, 0, 0])
    with pytest.raises(MeasureError):
        dnl_inl_from_histogram([1.5, 2])
