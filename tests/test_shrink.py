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
