# ----------------------------------------------------------------------------
# flow_report.py   Slack and routing figures of the tdc_control flow
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from measure.linearity import MeasureError

CORNERS = ("slow", "fast")
ROUTING_KEYS = ("drc_violations", "antenna_violations", "unrouted_nets", "routed_nets")

NUMBER = r"-?\d+(?:\.\d+)?"


def _single(lines, pattern, what, source):
    """The one line that matches a pattern, as its match."""
    found = [match for match in (re.fullmatch(pattern, line.strip()) for line in lines) if match]
    if not found:
        raise MeasureError(f"{source}: no {what}")
    if len(found) > 1:
        raise MeasureError(f"{source}: {what} given {len(found)} times")
    return found[0]


def read_timing(text, corner, source="timing report"):
    """Worst setup and hold slack (ns) of one corner's session."""
    lines = text.splitlines()
    liberty = _single(lines, r"liberty (\S+)", "liberty line", source).group(1)
    if f"_{corner}_" not in Path(liberty).name:
        raise MeasureError(f"{source}: {Path(liberty).name} is not a {corner} library")
    endpoints = int(_single(lines, r"endpoints (\d+)", "endpoint count", source).group(1))
    if endpoints == 0:
        raise MeasureError(f"{source}: no timing endpoint")

    # OpenSTA reports INF or 1e+30 where no path is constrained
    slacks = {}
    for side in ("max", "min"):
        value = _single(lines, rf"worst slack {side} (\S+)", f"worst {side} slack", source).group(1)
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"{source}: worst {side} slack reads {value!r}")
        slacks[side] = float(value)
    known = re.compile(r"(liberty|endpoints|worst slack (max|min)) \S+")
    for line in lines:
        if line.strip() and not known.fullmatch(line.strip()):
            raise MeasureError(f"{source}: unreadable line {line.strip()!r}")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def read_routing(text, source="routing report"):
    """Counts of the routing session, each given once as 'name N'."""
    lines = text.splitlines()
    counts = {}
    for key in ROUTING_KEYS:
        counts[key] = int(_single(lines, rf"{key} (\d+)", key, source).group(1))
    known = re.compile(rf"({'|'.join(ROUTING_KEYS)}) \d+")
    for line in lines:
        if line.strip() and not known.fullmatch(line.strip()):
            raise MeasureError(f"{source}: unreadable line {line.strip()!r}")
    if counts["routed_nets"] == 0:
        raise MeasureError(f"{source}: no routed net, so nothing was checked")
    return counts


def count_drc_markers(text):
    """Violations in a report of the detailed router's checker."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(timing, routing, drc_markers):
    """The bench's figures from both corners' slacks and the routing counts."""
    missing = [corner for corner in CORNERS if corner not in timing]
    if missing:
        raise MeasureError(f"no timing of the {missing[0]} corner")
    if drc_markers != routing["drc_violations"]:
        raise MeasureError(f"the DRC report lists {drc_markers} violations, "
                           f"the session counted {routing['drc_violations']}")
    return {
        "setup_slack_ns": min(timing[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold"] for corner in CORNERS),
        "violations": routing["drc_violations"] + routing["antenna_violations"] + routing["unrouted_nets"],
    }


def read_checks(folder):
    """Figures from the reports that flow/run_flow.sh leaves in a folder."""
    folder = Path(folder)

    def text(name):
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"no report {path}")
        return path.read_text()

    timing = {corner: read_timing(text(f"timing_{corner}.rpt"), corner, f"timing_{corner}.rpt")
              for corner in CORNERS}
    routing = read_routing(text("routing.rpt"), "routing.rpt")
    return figures(timing, routing, count_drc_markers(text("routing.rpt.drc")))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m measure.flow_report CHECKS_FOLDER")
    try:
        found = read_checks(sys.argv[1])
    except MeasureError as failure:
        sys.exit(f"flow_report: {failure}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")


if __name__ == "__main__":
    main()
