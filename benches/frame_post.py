#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frame_post.py   Figures of the whole-column frame run
# ----------------------------------------------------------------------------
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import run_bench  # noqa: E402
from measure.codes import interval_error, read_conversion  # noqa: E402
from measure.linearity import MeasureError  # noqa: E402
from measure.loop import (decisions, dither, idle_shift, largest_correction_step, line_lengths,  # noqa: E402
                          lock_time, pump_steps, release_time, worst_shift)
from measure.waveform import crossings, pulses, read_raw  # noqa: E402

TAP = 16
TAP_LIMIT = 5.3e-9 * 32 / TAP     # longest line whose reference reaches the tap
CONVERSIONS = 3
EDGE_WINDOW = 100e-12             # stops of conversions 2 and 3 from their clock edge


@contextmanager
def section(name, withheld):
    """Runs one group of figures. A failed measurement withholds the rest of the group,
    so that its rows fail for want of a figure while the other rows are still judged."""
    try:
        yield
    except MeasureError as failure:
        print(f"frame_post: {name} withheld: {failure}", file=sys.stderr)
        withheld.append(name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(os.environ["SIGNOFF_TCLK"])
    half = vdd / 2
    wave = read_raw(folder / "frame.raw")
    time = wave["time"]
    withheld = []

    def node(name):
        if name not in wave:
            raise MeasureError(f"frame.raw holds no vector {name}")
        return wave[name]

    # Release, laser edges and conversion windows
    released = release_time(time, node("v(xcol.preset)"), half)
    clock_rises = crossings(time, node("v(clkcol)"), half, "rise")
    fires = crossings(time, node("v(fire)"), half, "rise")
    conv_rises = crossings(time, node("v(conv)"), half, "rise")
    conv_falls = crossings(time, node("v(conv)"), half, "fall")
    if not len(fires) == len(conv_rises) == len(conv_falls) == CONVERSIONS:
        raise MeasureError(f"{len(fires)} fire pulses and {len(conv_rises)} conv pulses, {CONVERSIONS} of each expected")
    lasers = [clock_rises[clock_rises > fire][0] for fire in fires]
    busy = list(zip(lasers, conv_falls))
    print(f"release_cycles = {released / period:.1f}")

    # References and line length
    # A reference that starts in the last two cycles may not reach the tap
    # before the run ends, and is left out.
    line_in = pulses(time, node("v(xcol.pulse)"), half)
    references = [(start, width) for start, width in line_in
                  if released < start < time[-1] - 2 * period and not any(low < start < high for low, high in busy)]
    if len(references) < 2:
        raise MeasureError(f"{len(references)} references after the release")
    lengths = line_lengths(references, pulses(time, node(f"v(xcol.xline.tap{TAP})"), half), TAP)
    first, second = lengths[0][1], lengths[1][1]
    if first is None:
        print(f"preset_line_over_ns = {TAP_LIMIT * 1e9:.1f}")
    else:
        print(f"preset_line_ns = {first * 1e9:.4f}")
    if first is not None and second is not None:
        print(f"release_shift_ps = {(second - first) * 1e12:.2f}")
    print(f"unmeasured_references = {sum(1 for _, length in lengths if length is None)}")

    # Step at most one correction apart
    # The first pair after the release has no correction between it and counts
    # with the release shift above. A pair across a conversion is the idle shift
    # below.
    up_pulses = pulses(time, node("v(xcol.up)"), half)
    dn_pulses = pulses(time, node("v(xcol.dn)"), half)
    with section("step", withheld):
        middles = [start + width / 2 for start, width in up_pulses + dn_pulses]
        print(f"step_ps = {largest_correction_step(lengths, middles, 2.5 * period) * 1e12:.2f}")

    # Lock, dither and pump steps
    # The dither window leaves out every first reference after a conversion,
    # whose change is the idle shift. Probes count, since they run on the
    # calibrated line and only their decision is not pumped.
    probes = [max((start for start, _ in lengths if start < low), default=None) for low, _ in busy]
    firsts = [min((start for start, _ in lengths if start > high), default=None) for _, high in busy]
    with section("lock", withheld):
        marked = decisions(up_pulses, dn_pulses)
        locked = lock_time(marked)
        print(f"lock_cycles = {locked / period:.1f}")
        with section("dither", withheld):
            window = [(start, length) for start, length in lengths if start not in firsts]
            spread, mean = dither(window, locked, time[-1] + period)
            print(f"dither_slots = {sum(1 for start, _ in window if start >= locked)}")
            print(f"dither_ps = {spread * 1e12:.2f}")
            print(f"lsb_ps = {mean / 32 * 1e12:.2f}")
        with section("pump steps", withheld):
            up, down = pump_steps(time, node("v(xcol.vloop)"), [mark for mark in marked if mark[0] >= locked],
                                  2.5 * period)
            print(f"up_step_mv = {up * 1e3:.4f}")
            print(f"dn_step_mv = {down * 1e3:.4f}")
    print(f"vloop_first_laser_v = {np.interp(lasers[0], time, node('v(xcol.vloop)')):.4f}")

    # Idle shift
    with section("idle shift", withheld):
        shifts = []
        for number, (low, high) in enumerate(busy, start=1):
            shifts.append(idle_shift(lengths, low, high))
            print(f"idle{number}_cycles = {(firsts[number - 1] - probes[number - 1]) / period:.1f}")
            print(f"idle{number}_shift_ps = {shifts[-1] * 1e12:.2f}")
        print(f"idle_shift_ps = {abs(worst_shift(shifts)) * 1e12:.2f}")

    # Conversions
    # A stop outside its window leaves the edge case untested, so the
    # interval error is then withheld.
    with section("conversions", withheld):
        stops = crossings(time, node("v(stop)"), half, "rise")
        errors = []
        for number, laser in enumerate(lasers, start=1):
            stop = stops[stops > laser - period / 2][0]
            try:
                code = read_conversion(wave, stop, half)
            except MeasureError as failure:
                raise MeasureError(f"conversion {number}: {failure}") from None
            interval = stop - laser
            phase = stop - clock_rises[abs(clock_rises - stop).argmin()]
            errors.append(interval_error(code, interval, period))
            print(f"conversion{number}_interval_ns = {interval * 1e9:.4f}")
            print(f"conversion{number}_phase_ps = {phase * 1e12:.1f}")
            print(f"conversion{number}_code = {code}")
            print(f"conversion{number}_error_lsb = {errors[-1]:.3f}")
            if number == 2 and not -EDGE_WINDOW < phase < 0 or number == 3 and not 0 < phase < EDGE_WINDOW:
                raise MeasureError(f"the stop of conversion {number} is {phase * 1e12:.0f} ps from its clock edge")
        print(f"interval_error_lsb = {max(errors):.3f}")

    if withheld:
        print(f"frame_post: {len(withheld)} groups of figures withheld", file=sys.stderr)


if __name__ == "__main__":
    run_bench("frame_post", main)
