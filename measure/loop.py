# ----------------------------------------------------------------------------
# loop.py   Lock, dither and step of the delay-locked loop
# ----------------------------------------------------------------------------
import numpy as np

from measure.linearity import MeasureError
from measure.waveform import crossings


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


def release_time(time, preset, level):
    """Time at which preset falls; it must fall exactly once."""
    falls = crossings(time, preset, level, "fall")
    if falls.size == 0:
        raise MeasureError("preset never fell, so the loop was never released")
    if falls.size > 1:
        raise MeasureError(f"preset fell {falls.size} times")
    return float(falls[0])


def largest_correction_step(lengths, corrections, spacing):
    """Largest change of line length between consecutive references at most one correction apart.

    The first pair after the preset release has no correction between it, and
    its change counts too. corrections holds the middle of every pump pulse. A pulse lies between two
    references when its middle falls between their starts, which places it by the
    reference in flight while it pumps, whether it starts a little before or after
    that reference. References further apart than spacing, across an idle line,
    are not consecutive.
    """
    middles = np.sort(np.asarray(corrections, dtype=float))
    steps = []
    for (before_time, before), (after_time, after) in zip(lengths, lengths[1:]):
        between = np.count_nonzero((middles > before_time) & (middles < after_time))
        if between <= 1 and after_time - before_time <= spacing and before is not None and after is not None:
            steps.append(abs(after - before))
    if not steps:
        raise MeasureError("no two measured references in a row are at most one correction apart")
    return max(steps)


def idle_shift(lengths, start, stop):
    """Line length of the first reference after an idle window less that of the last one before it."""
    before = [(time, length) for time, length in lengths if time < start]
    after = [(time, length) for time, length in lengths if time > stop]
    if not before or not after:
        raise MeasureError(f"no reference on both sides of the idle window at {start * 1e9:.1f} ns")
    if before[-1][1] is None or after[0][1] is None:
        raise MeasureError(f"a reference next to the idle window at {start * 1e9:.1f} ns died before the tap")
    return after[0][1] - before[-1][1]


def worst_shift(shifts):
    """The shift of largest magnitude, with its sign."""
    if not shifts:
        raise MeasureError("no shift to compare")
    return max(shifts, key=abs)


def pump_steps(time, vloop, marked, spacing, lead=0.5e-9):
    """Mean change of the loop node over an up and over a down correction.

    The node is read lead before each correction and lead before the next one.
    Pairs further apart than spacing, across an idle line or an undecided slot,
    are left out.
    """
    time = np.asarray(time, dtype=float)
    vloop = np.asarray(vloop, dtype=float)
    if time.shape != vloop.shape or time.size < 2:
        raise MeasureError("pump_steps: time and vloop must match and hold two points")
    steps = {1: [], -1: []}
    for (start, sign), (following, _) in zip(marked, marked[1:]):
        if following - start <= spacing:
            before, after = np.interp([start - lead, following - lead], time, vloop)
            steps[sign].append(after - before)
    if not steps[1] or not steps[-1]:
        raise MeasureError(f"{len(steps[1])} up and {len(steps[-1])} down corrections measured, one of each needed")
    return float(np.mean(steps[1])), float(np.mean(steps[-1]))
