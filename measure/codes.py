# ----------------------------------------------------------------------------
# codes.py   Output codes against the measured interval
# ----------------------------------------------------------------------------
from measure.linearity import MeasureError

BITS = 13
FINE = 32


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
