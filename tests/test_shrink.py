# ----------------------------------------------------------------------------
# test_shrink.py   Tests of the lock search of the shrink bench
# ----------------------------------------------------------------------------
import math
import re

import pytest

from benches import shrink
from measure.linearity import MeasureError

STEP = shrink.LOCK_STEP


def search_log(points, vdd=1.2, vlock=None):
    """Values of a search log with the given (lattice index, latch 32 set) runs."""
    found = {"lattice_vb": [shrink.LOCK_LOW + index * STEP for index, _ in points],
             "lattice_q32": [vdd if state else 1e-7 for _, state in points]}
    vanished = [index for index, state in points if not state]
    survived = [index for index, state in points if state]
    if vlock is None and vanished and survived:
        vlock = shrink.LOCK_LOW + (max(vanished) + 0.5) * STEP
    found["vlock"] = [vlock or 0.0]
    return found


def control(text):
    return text[text.index(".control"):]


# Lock point from the lattice runs

def test_lock_is_the_middle_of_the_last_cell():
    found = search_log([(360, True), (351, False), (352, True)])
    assert shrink.lock_point(found, 1.2) == pytest.approx(shrink.LOCK_LOW + 351.5 * STEP)


def test_lock_above_the_range_fails():
    with pytest.raises(MeasureError, match="not bracketed"):
        shrink.lock_point(search_log([(2047, False), (2048, False)]), 1.2)


def test_lock_below_the_range_fails():
    with pytest.raises(MeasureError, match="not bracketed"):
        shrink.lock_point(search_log([(1, True), (0, True)]), 1.2)


def test_latch_that_is_not_monotonic_fails():
    with pytest.raises(MeasureError, match="monotonic"):
        shrink.lock_point(search_log([(350, True), (353, False), (354, True)]), 1.2)


def test_search_short_of_its_step_fails():
    with pytest.raises(MeasureError, match="short of its step"):
        shrink.lock_point(search_log([(340, False), (360, True)], vlock=0.5), 1.2)


def test_unread_latch_fails():
    found = search_log([(351, False), (352, True)])
    found["lattice_q32"][0] = -1
    with pytest.raises(MeasureError, match="no latch reading"):
        shrink.lock_point(found, 1.2)


# Deck of the search

def test_only_coarse_runs_loosen_the_tolerance():
    text = control(shrink.deck("h.sp", "c.sp", "/root", 1.2, 5e-9, shrink.SETTLE, lock_only=True))
    coarse, lattice = text.split("* lattice runs")
    assert f"option reltol={shrink.COARSE_RELTOL:g}" in coarse
    assert "option" not in lattice
    assert re.search(r"^  tran 20p 9\.3e-09$", lattice, re.M)


def test_lattice_spans_the_low_end_to_the_supply():
    text = control(shrink.deck("h.sp", "c.sp", "/root", 1.08, 5e-9, shrink.SETTLE_SLOW, lock_only=True))
    cells = math.ceil((1.08 - shrink.LOCK_LOW) / STEP)
    assert f"let hi_k = {cells + 1}" in text
    assert f"let vprobe = {shrink.LOCK_LOW} + point * {STEP:.9g}" in text


# Capture point from the bisection runs

def capture_log(runs, vdd=1.2):
    """Values of a capture log with the given (lead in ps, ended by the first edge) runs."""
    return {"capture_lead": [lead * 1e-12 for lead, _ in runs],
            "capture_level": [1e-3 if taken else vdd for _, taken in runs]}


def test_capture_is_the_middle_of_the_last_step():
    found = capture_log([(64, True), (0, False), (32, False), (48, False), (56, True), (52, True), (50, False)])
    assert shrink.capture_point(found, 1.2) == pytest.approx(51.0)


def test_capture_beyond_the_search_fails():
    found = capture_log([(64, False), (128, False), (160, False), (176, False), (184, False), (188, False),
                         (190, False)])
    with pytest.raises(MeasureError, match="outside"):
        shrink.capture_point(found, 1.2)


def test_capture_that_is_not_monotonic_fails():
    with pytest.raises(MeasureError, match="earlier"):
        shrink.capture_point(capture_log([(64, True), (0, False), (32, True), (40, False), (42, False)]), 1.2)


def test_capture_short_of_its_step_fails():
    with pytest.raises(MeasureError, match="short of its step"):
        shrink.capture_point(capture_log([(64, True), (0, False), (32, False)]), 1.2)


def test_unread_capture_run_fails():
    found = capture_log([(64, True), (62, False)])
    found["capture_level"][0] = -1
    with pytest.raises(MeasureError, match="no reading"):
        shrink.capture_point(found, 1.2)


# Latch copies

def copies_log(inputs_ps, shrinks_ps, base_ps=134.0):
    found = {"copy_base": [base_ps * 1e-12]}
    for j, (width, stage) in enumerate(zip(inputs_ps, shrinks_ps), start=1):
        found[f"copy{j}_low"] = [(width - 1) * 1e-12]
        found[f"copy{j}_high"] = [(width + 1) * 1e-12]
        found[f"copy{j}_shrink"] = [stage * 1e-12]
    return found


def test_copy_threshold_is_referred_to_its_tap():
    inputs = [290.0 + index % 5 for index in range(shrink.STAGES)]
    stages = [156.0 + index % 3 for index in range(shrink.STAGES)]
    thresholds = shrink.copy_thresholds(copies_log(inputs, stages))
    assert thresholds == pytest.approx([width - stage for width, stage in zip(inputs, stages)])


def test_copy_at_the_end_of_its_search_fails():
    inputs = [290.0] * shrink.STAGES
    inputs[7] = 290.0 + shrink.COPY_SPAN * 1e12 - 1
    with pytest.raises(MeasureError, match="copy 8 sets outside"):
        shrink.copy_thresholds(copies_log(inputs, [156.0] * shrink.STAGES))


def test_copy_without_a_drive_shrink_fails():
    stages = [156.0] * shrink.STAGES
    stages[0] = shrink.COPY_WIDE * 1e12 + 1
    with pytest.raises(MeasureError, match="copy 1 has no shrink"):
        shrink.copy_thresholds(copies_log([290.0] * shrink.STAGES, stages))


def test_unread_copy_fails():
    found = copies_log([290.0] * shrink.STAGES, [156.0] * shrink.STAGES)
    found["copy_unread"] = [1.0]
    with pytest.raises(MeasureError, match="not read"):
        shrink.copy_thresholds(found)


# Deck of the capture point and the copies

def test_lock_only_deck_has_one_part():
    text = shrink.deck("h.sp", "c.sp", "/root", 1.2, 5e-9, shrink.SETTLE, lock_only=True)
    assert ".if" not in text and "copy_" not in text


def test_copies_are_sourced_after_the_capture_point():
    text = control(shrink.deck("h.sp", "c.sp", "/root", 1.2, 5e-9, shrink.SETTLE))
    assert "alterparam copy_" not in text[:text.index(f"source {shrink.COPIES_DECK}")]
    assert text.index("* ---- Capture point") < text.index(f"source {shrink.COPIES_DECK}")


def test_capture_and_copy_runs_keep_the_tolerance():
    text = control(shrink.deck("h.sp", "c.sp", "/root", 1.2, 5e-9, shrink.SETTLE))
    later = text[text.index("* ---- Capture point"):]
    assert "option reltol" not in later
    assert later.count("tran 20p $&") == 3


def test_decision_runs_end_after_their_decision():
    text = control(shrink.deck("h.sp", "c.sp", "/root", 1.2, 5e-9, shrink.SETTLE))
    for run, decision in (("cap_tran", "cap_decide"), ("copy_tran", "copy_decide")):
        assert f"tran 20p $&{run}" in text
        assert f"let {run} = {decision} + 20p" in text


def test_every_latch_has_a_copy_of_its_own_kind():
    text = shrink.copy_deck("h.sp", "c.sp")
    copies = re.findall(r"^xcl\d+\s+.*\s(\w+)$", text, re.M)
    assert copies == ["tap_latch"] * (shrink.STAGES - 1) + ["tap_latch_last"]
