# ----------------------------------------------------------------------------
# loop.py   Lock, dither and step of the delay-locked loop
# ----------------------------------------------------------------------------
import numpy as np

from measure.linearity import MeasureError


def line_lengths(references, tap_pulses, tap, stages=32, window=8e-9):
    """Line length 32 s of each reference, from its width at the input and at one tap.

    references and tap_pulses are (start, width) lists. The pulse at the tap is the
    first one that starts after the reference and within window. The shrink of the
    first stages is scaled up to the whole line, which keeps the measurement clear of
    the runt that the last taps see at lock. A reference that dies before the tap
    has no length (None): the line is then longer than the tap can measure.
    """
    if not 0 < tap <= stages:
        raise MeasureError(f"tap {tap} is not on a line of {stages} stages")
    starts = np.array([start for start, _ in tap_pulses])
    found = []
    for start, width in references:
        later = np.nonzero((starts > start) & (starts < start + window))[0]
        if later.size == 0:
            found.append((start, None))
        else:
            found.append((start, (width - tap_pulses[later[0]][1]) * stages / tap))
    return found


def decisions(up_pulses, dn_pulses):
    """Pump corrections in time order, +1 for up and -1 for down."""
    marked = [(start, 1) for start, _ in up_pulses] + [(start, -1) for start, _ in dn_pulses]
    marked.sort()
    for (first, _), (second, _) in zip(marked, marked[1:]):
        if second - first < 1e-9:
            raise MeasureError(f"up and down overlap near {first * 1e9:.3f} ns")
    return marked


def lock_time(marked):
    """Time of the first correction that reverses the one before it."""
    for (_, before), (start, after) in zip(marked, marked[1:]):
        if after != before:
            return start
    raise MeasureError("the loop never reversed a correction, so it never locked")


def dither(lengths, start, stop, least=40):
    """Peak-to-peak line length of the references between start and stop."""
    window = [length for time, length in lengths if start <= time < stop]
    if None in window:
        raise MeasureError("a reference after lock died before the measuring tap")
    if len(window) < least:
        raise MeasureError(f"{len(window)} references after lock, {least} needed")
    return max(window) - min(window), float(np.mean(window))


def largest_step(lengths):
    """Largest change of line length between consecutive references."""
    values = [length for _, length in lengths]
    steps = [abs(after - before) for before, after in zip(values, values[1:])
             if before is not None and after is not None]
    if not steps:
        raise MeasureError("fewer than two measured references in a row")
    return max(steps)
