#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run's folders
# ----------------------------------------------------------------------------
"""Writes doc/linearity.png and doc/acquisition.png from the folders that
`signoff run signoff/radarcolumn.toml` leaves in build/signoff/radarcolumn.

    python3 doc/plots.py RUN_NAME [SIGNOFF_FOLDER]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.linearity import MeasureError  # noqa: E402
from measure.loop import line_lengths  # noqa: E402
from measure.waveform import pulses, read_raw  # noqa: E402

CORNERS = ("tt", "ff_cold", "ss_hot", "ss_cold")
SUPPLY = {"tt": 1.2, "ff_cold": 1.32, "ss_hot": 1.08, "ss_cold": 1.08}
TAP = 16
DOC = Path(__file__).resolve().parent


def read_code_widths(path):
    """Rows 'k width dnl inl' of the shrink bench's code_widths.txt, 32 of them."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 4:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        rows.append([float(word) for word in words])
    if len(rows) != 32:
        raise MeasureError(f"{path}: {len(rows)} codes, 32 expected")
    return np.array(rows)


def finish(figure, title, name):
    top, bottom = figure.axes
    top.legend(ncol=4, fontsize="small")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title(title, fontsize="medium")
    figure.text(0.99, 0.005, "doc/plots.py", ha="right", fontsize="x-small", color="grey")
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)


def linearity(folder, run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        table = read_code_widths(folder / "spec" / "shrink" / f"{corner}_sample_1" / "code_widths.txt")
        top.plot(table[:, 0], table[:, 2], marker=".", label=corner)
        bottom.plot(table[:, 0] + 1, table[:, 3], marker=".", label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("latches set k")
    finish(figure, f"Fine-code DNL and INL, mismatch sample 1, schematic line (run {run})", "linearity.png")


def acquisition(folder, run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        wave = read_raw(folder / "spec" / "frame" / corner / "frame.raw")
        time = wave["time"]
        half = SUPPLY[corner] / 2
        top.plot(time * 1e9, wave["v(xcol.vloop)"], label=corner, linewidth=0.8)
        references = pulses(time, wave["v(xcol.pulse)"], half)
        taps = pulses(time, wave[f"v(xcol.xline.tap{TAP})"], half)
        lengths = [(start, length) for start, length in line_lengths(references, taps, TAP) if length is not None]
        if lengths:
            starts, values = zip(*lengths)
            bottom.plot(np.array(starts) * 1e9, np.array(values) * 1e9, ".", markersize=2, label=corner)
    top.set_ylabel("loop node (V)")
    bottom.set_ylabel("line length (ns)")
    bottom.set_xlabel("time from the supply ramp (ns)")
    bottom.set_ylim(3.5, 7.0)
    finish(figure, f"Acquisition in the frame bench, schematic line (run {run})", "acquisition.png")


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = sys.argv[1]
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else "build/signoff/radarcolumn")
    try:
        linearity(folder, run)
        acquisition(folder, run)
    except (MeasureError, KeyError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
