#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree.py   Line model against the transistor line, open loop
# ----------------------------------------------------------------------------
"""The model's stage table comes from this run's own stage runs, and the line
runs at a vbias halfway between two table points, where the interpolation is
least sure.

The line figure is the mean shrink from tap 1 to the deepest tap with a whole
pulse, tap 32 unless the pulse dies first, so it leaves out stage 1. That stage
is driven by the kit buffer in place of the interval generator's gate, and the
dummy stage that would drive it as every other stage is driven is not built.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import column, line_blocks  # noqa: E402
from benches.spice import run_bench, values  # noqa: E402
from measure.linearity import MeasureError  # noqa: E402
from measure.model_figures import error_pct, line_shrink, line_span  # noqa: E402

LINE_VBIAS = 0.600        # V, between the table points 0.575 and 0.625 V
WIDTH_MARGIN = 2.0        # input pulse over the line's shrink at the lower point


def main():
    run = column.environment()
    rows = line_blocks.stage_table(run)

    # pulse and run length from the table
    below = max((vbias, shrink) for vbias, shrink, _ in rows if vbias <= LINE_VBIAS)[1]
    fall = max(rise - shrink for _, shrink, rise in rows)
    width = math.ceil(WIDTH_MARGIN * line_blocks.STAGES * below / 100.0) * 100e-12 + 1e-9
    # A line that shrinks more than the table also falls later, so the run
    # leaves it twice the table's fall delays.
    stop = line_blocks.EDGE + width + 2 * line_blocks.STAGES * fall * 1e-12 + 1e-9

    widths = line_blocks.line_widths(run, LINE_VBIAS, width, stop)
    first, last = line_span(widths)
    line = line_shrink(widths, first, last)

    settings = {"vbias_v": LINE_VBIAS, "width_ps": width * 1e12, "first_tap": first, "last_tap": last}
    found = values(line_blocks.run_model(run, "agree_tb", rows, settings,
                                         sources=("line_table.sv", "shrink_line_model.sv")))
    if "model_shrink_ps" not in found:
        raise MeasureError("the model printed no shrink")
    model = found["model_shrink_ps"][-1]

    print(f"shrink_error_pct = {error_pct(model, line):.3f}")
    print(f"model_shrink_ps = {model:.3f}")
    print(f"line_shrink_ps = {line:.3f}")
    print(f"line_vbias_v = {LINE_VBIAS:.3f}")
    print(f"line_first_tap = {first}")
    print(f"line_last_tap = {last}")
    for index, (vbias, shrink, rise) in enumerate(rows, start=1):
        print(f"table{index}_vbias_v = {vbias:.3f}")
        print(f"table{index}_shrink_ps = {shrink:.3f}")
        print(f"table{index}_rise_ps = {rise:.3f}")
    return 0


if __name__ == "__main__":
    run_bench("agree", main)
