# ----------------------------------------------------------------------------
# test_flow_report.py   Tests of the flow's figure reader
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from measure.flow_report import figures, read_checks, read_routing, read_timing
from measure.linearity import MeasureError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "flow_known"
ROUTING = {"drc_violations": 0, "antenna_violations": 0, "unrouted_nets": 0, "routed_nets": 10}


def timing_text(corner, setup, hold):
    library = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]
    return (f"liberty /lib/{library}\nendpoints 126\n"
            f"worst slack max {setup:.4f}\nworst slack min {hold:.4f}\n")


def test_known_reports():
    found = read_checks(KNOWN)
    assert found["setup_slack_ns"] == pytest.approx(0.0916)
    assert found["hold_slack_ns"] == pytest.approx(-0.1241)
    assert found["violations"] == 6


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((0.30, 0.20), (0.10, 0.40), 0.10, 0.20),
    ((0.10, 0.40), (0.30, 0.20), 0.10, 0.20),
])
def test_worst_of_both_corners_in_either_order(slow, fast, setup, hold):
    timing = {"slow": read_timing(timing_text("slow", *slow), "slow"),
              "fast": read_timing(timing_text("fast", *fast), "fast")}
    found = figures(timing, ROUTING, 0)
    assert found["setup_slack_ns"] == pytest.approx(setup)
    assert found["hold_slack_ns"] == pytest.approx(hold)


def test_setup_and_hold_are_not_swapped():
    found = read_timing(timing_text("slow", 1.5, 0.25), "slow")
    assert found == {"setup": pytest.approx(1.5), "hold": pytest.approx(0.25)}


def test_wrong_library_fails():
    with pytest.raises(MeasureError, match="not a slow library"):
        read_timing(timing_text("fast", 0.1, 0.1), "slow")


def test_unconstrained_slack_fails():
    with pytest.raises(MeasureError, match="reads 'INF'"):
        read_timing((CASES / "flow_timing_garbled.rpt").read_text(), "slow")


def test_truncated_timing_fails():
    with pytest.raises(MeasureError, match="no worst min slack"):
        read_timing((CASES / "flow_timing_truncated.rpt").read_text(), "slow")


def test_truncated_routing_fails():
    with pytest.raises(MeasureError, match="no unrouted_nets"):
        read_routing((CASES / "flow_routing_truncated.rpt").read_text())


def test_garbled_routing_fails():
    text = (KNOWN / "routing.rpt").read_text().replace("unrouted_nets 3", "unrouted_nets 3 of 4")
    with pytest.raises(MeasureError):
        read_routing(text)


def test_drc_count_must_agree_with_its_report():
    routing = read_routing((KNOWN / "routing.rpt").read_text())
    timing = {corner: read_timing(timing_text(corner, 0.1, 0.1), corner) for corner in ("slow", "fast")}
    with pytest.raises(MeasureError, match="lists 1 violations"):
        figures(timing, routing, 1)


def test_missing_report_fails(tmp_path):
    shutil.copytree(KNOWN, tmp_path / "checks")
    (tmp_path / "checks" / "timing_fast.rpt").unlink()
    with pytest.raises(MeasureError, match="no report"):
        read_checks(tmp_path / "checks")
