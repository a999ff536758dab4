#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frame_post.py   Figures of the whole-column frame run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import run_bench  # noqa: E402
from measure.codes import interval_error, read_conversion  # noqa: E402
from measure.linearity import MeasureError  # noqa: E402
from measure.loop import decisions, dither, largest_step, line_lengths, lock_time  # noqa: E402
from measure.waveform import crossings, pulses, read_raw  # noqa: E402

TAP = 16
TAP_LIMIT = 5.3e-9 * 32 / TAP     # longest line whose reference reaches the tap


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(os.environ["SIGNOFF_TCLK"])
    half = vdd / 2
    wave = read_raw(folder / "frame.raw")
    time = wave["time"]

    def node(name):
        if name not in wave:
            raise MeasureError(f"frame.raw holds no vector {name}")
        return wave[name]

    # Laser edges and conversion windows
    clock_rises = crossings(time, node("v(clkcol)"), half, "rise")
    fires = crossings(time, node("v(fire)"), half, "rise")
    convs = crossings(time, node("v(conv)"), half, "rise")
    if len(fires) != 2 or len(convs) != 2:
        raise MeasureError(f"{len(fires)} fire pulses and {len(convs)} conv pulses, two of each expected")
    lasers = [clock_rises[clock_rises > fire][0] for fire in fires]
    ends = list(crossings(time, node("v(conv)"), half, "fall")) + [time[-1]]
    busy = [(start, ends[index] + 10 * period) for index, start in enumerate(convs)]

    # References and line length
    line_in = pulses(time, node("v(xcol.pulse)"), half)
    references = [(start, width) for start, width in line_in
                  if not any(low <= start <= high for low, high in busy)]
    tap_pulses = pulses(time, node(f"v(xcol.xline.tap{TAP})"), half)
    lengths = line_lengths(references, tap_pulses, TAP)

    # Lock and dither
    marked = decisions(pulses(time, node("v(xcol.up)"), half), pulses(time, node("v(xcol.dn)"), half))
    locked = lock_time(marked)
    spread, mean = dither(lengths, locked, busy[0][0])

    # The first reference runs at the preset before any correction, and the
    # line's own switching then shifts vbias. step_ps counts that change too,
    # and correction_step_ps leaves it out. Steps to or from a reference that
    # died before the tap are not measured, and their number is printed.
    first, second = lengths[0][1], lengths[1][1]
    if first is None:
        print(f"preset_line_over_ns = {TAP_LIMIT * 1e9:.1f}")
    else:
        print(f"preset_line_ns = {first * 1e9:.4f}")
    if first is not None and second is not None:
        print(f"release_shift_ps = {(second - first) * 1e12:.2f}")
    print(f"unmeasured_references = {sum(1 for _, length in lengths if length is None)}")
    print(f"lock_cycles = {locked / period:.1f}")
    print(f"dither_ps = {spread * 1e12:.2f}")
    print(f"step_ps = {largest_step(lengths) * 1e12:.2f}")
    print(f"correction_step_ps = {largest_step(lengths[1:]) * 1e12:.2f}")
    print(f"lsb_ps = {mean / 32 * 1e12:.2f}")
    print(f"dither_slots = {sum(1 for t, _ in lengths if locked <= t < busy[0][0])}")

    # Conversions
    stops = crossings(time, node("v(stop)"), half, "rise")
    errors = []
    for number, laser in enumerate(lasers, start=1):
        stop = stops[stops > laser - period / 2][0]
        try:
            code = read_conversion(wave, stop, half)
        except MeasureError as failure:
            raise MeasureError(f"conversion {number}: {failure}") from None
        interval = stop - laser
        errors.append(interval_error(code, interval, period))
        print(f"conversion{number}_interval_ns = {interval * 1e9:.4f}")
        print(f"conversion{number}_code = {code}")
        print(f"conversion{number}_error_lsb = {errors[-1]:.3f}")
    print(f"interval_error_lsb = {max(errors):.3f}")


if __name__ == "__main__":
    run_bench("frame_post", main)
