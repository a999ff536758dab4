# ----------------------------------------------------------------------------
# test_logic.py   Tests of the logic bench's log reader
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches.logic import LogError, read_figures

CASES = Path(__file__).parent / "cases"


def test_known_log():
    text = (CASES / "logic_known.log").read_text()
    assert read_figures(text) == {"failures": 1, "reset_unknowns": 1}


def test_truncated_log_fails():
    with pytest.raises(LogError, match="reset_unknowns"):
        read_figures((CASES / "logic_truncated.log").read_text())


def test_garbled_log_fails():
    with pytest.raises(LogError, match="unreadable"):
        read_figures((CASES / "logic_garbled.log").read_text())


def test_empty_log_fails():
    with pytest.raises(LogError):
        read_figures("")


def test_figure_printed_twice_fails():
    with pytest.raises(LogError, match="twice"):
        read_figures("failures = 0\nreset_unknowns = 0\nfailures = 0\n")
