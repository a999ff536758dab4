# ----------------------------------------------------------------------------
# codes.py   Output codes against the measured interval
# ----------------------------------------------------------------------------
import numpy as np

from measure.linearity import MeasureError
from measure.waveform import crossings

BITS = 13
FINE = 32
SETTLE = 0.5e-9      # output register settling after valid


def ideal_code(interval, period):
    """The code that an ideal converter gives for an interval after the laser edge."""
    if period <= 0:
        raise MeasureError("the clock period must be positive")
    if interval < 0:
        raise MeasureError("the stop came before the laser edge")
    return min(int(interval / (period / FINE)), 2 ** BITS - 1)


def interval_error(code, interval, period):
    """Distance of the code's centre from the interval, in LSB."""
    if not 0 <= code < 2 ** BITS:
        raise MeasureError(f"code {code} is outside 13 bits")
    lsb = period / FINE
    return abs(interval / lsb - (code + 0.5))


def code_from_levels(levels, threshold):
    """A code from its bit voltages, least significant bit first."""
    if len(levels) != BITS:
        raise MeasureError(f"{len(levels)} bits read, {BITS} expected")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - threshold) < 0.1 * threshold:
            raise MeasureError(f"bit {bit} sits at {level:.3f} V, between the levels")
        code |= (level > threshold) << bit
    return code


def read_conversion(wave, after, threshold):
    """Code registered with the first valid after a time; ovf or err fails."""
    missing = [name for name in ["time", "v(valid)", "v(ovf)", "v(err)"] + [f"v(code{bit})" for bit in range(BITS)]
               if name not in wave]
    if missing:
        raise MeasureError(f"no vector {missing[0]} for the conversion")
    time = wave["time"]
    valids = crossings(time, wave["v(valid)"], threshold, "rise")
    valids = valids[valids > after]
    if valids.size == 0:
        raise MeasureError("no valid code after the stop")
    sample = int(np.searchsorted(time, valids[0] + SETTLE))
    if sample >= len(time):
        raise MeasureError("the run ends before the code settles")
    for flag in ("ovf", "err"):
        if wave[f"v({flag})"][sample] > threshold:
            raise MeasureError(f"the conversion raised {flag}")
    return code_from_levels([wave[f"v(code{bit})"][sample] for bit in range(BITS)], threshold)
