# ----------------------------------------------------------------------------
# linearity.py   DNL and INL from code widths or histograms
# ----------------------------------------------------------------------------
"""Differential and integral nonlinearity of the fine codes.

A code's width is the range of stop times that gives it. DNL is each width in
units of the mean width, less one. INL is taken at the code transitions, as the
running sum of DNL, so it is zero at both ends of the range.
"""

import math
from pathlib import Path


class MeasureError(ValueError):
    """An input that cannot give a figure."""


def _check_numbers(values, what):
    values = list(values)
    if not values:
        raise MeasureError(f"{what}: no values")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what}: not a finite number: {value!r}")
    return values


def fine_code_widths(shrinks_ps, delta_ps, thresholds_ps=None, capture_ps=0.0):
    """Widths of the fine codes, in the order of the number of latches set.

    Stops are taken by the first clock edge at least capture_ps after them, so
    their lead on that edge runs over one period from the capture point. Latch
    j sets once the lead reaches its transition, the shrink up to tap j less
    delta plus the difference of its threshold from latch 32's, since the lock
    puts latch 32's transition at exactly one period. A ones count sets the
    code, so the transitions are taken in order. A stop that also sets latch
    32 reads fine code 31, as one that sets none does. With equal thresholds
    and the capture point between 0 and s1 - delta, code 0 is s1 - delta wide
    and code k is the shrink of the stage after tap k.
    """
    shrinks = _check_numbers(shrinks_ps, "shrinks")
    thresholds = [0.0] * len(shrinks) if thresholds_ps is None else _check_numbers(thresholds_ps, "thresholds")
    if len(thresholds) != len(shrinks):
        raise MeasureError(f"thresholds: {len(shrinks)} expected, found {len(thresholds)}")
    for value, what in ((delta_ps, "delta"), (capture_ps, "the capture point")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what} is not a finite number")

    # transitions in stop lead
    reach = 0.0
    transitions = []
    for shrink, threshold in zip(shrinks, thresholds):
        reach += shrink
        transitions.append(reach - delta_ps + threshold - thresholds[-1])
    period = reach - delta_ps
    if period <= 0:
        raise MeasureError("a code has no width: the line is not locked")

    widths = transition_code_widths(transitions, capture_ps, period)
    if min(widths) <= 0:
        raise MeasureError("a code has no width: the line is not locked")
    return widths


def transition_code_widths(transitions, capture, period):
    """Widths of the fine codes over one period of stop leads, from capture on.

    transitions holds the lead at which each latch sets. A ones count makes the
    code, so a code edge is a transition whatever latch gives it. The code that
    holds leads below the first transition also holds those above the last.
    """
    transitions = sorted(_check_numbers(transitions, "transitions"))
    _check_numbers([capture, period], "capture and period")
    if period <= 0:
        raise MeasureError("the period must be positive")

    def overlap(low, high):
        return max(0.0, min(high, capture + period) - max(low, capture))

    widths = [overlap(-math.inf, transitions[0]) + overlap(transitions[-1], math.inf)]
    widths += [overlap(low, high) for low, high in zip(transitions, transitions[1:])]
    return widths


def dnl_inl(widths):
    """DNL of each code and INL at each transition, in LSB of the mean width."""
    widths = _check_numbers(widths, "widths")
    if len(widths) < 2:
        raise MeasureError("widths: at least two codes are needed")
    if min(widths) < 0:
        raise MeasureError("widths: a width is negative")
    lsb = sum(widths) / len(widths)
    if lsb <= 0:
        raise MeasureError("widths: the codes have no total width")
    dnl = [width / lsb - 1.0 for width in widths]

    inl = [0.0]
    for value in dnl:
        inl.append(inl[-1] + value)
    inl[-1] = 0.0
    return dnl, inl


def dnl_inl_from_histogram(counts):
    """Code-density DNL and INL from hit counts of a uniform stop source."""
    counts = _check_numbers(counts, "histogram")
    if any(count < 0 or count != int(count) for count in counts):
        raise MeasureError("histogram: counts must be whole and not negative")
    if sum(counts) == 0:
        raise MeasureError("histogram: no hits")
    return dnl_inl(counts)


def worst(values):
    """The largest magnitude, keeping its sign out of the answer."""
    values = _check_numbers(values, "values")
    return max(abs(value) for value in values)


def read_histogram(path):
    """Hit counts from a file of 'code count' lines with a closing 'end N' line.

    The closing line holds the number of codes, so a file cut short fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    counts = {}
    closed = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if closed is not None:
            raise MeasureError(f"{path}:{number}: text after the closing line")
        try:
            if words[0] == "end" and len(words) == 2:
                closed = int(words[1])
                continue
            if len(words) != 2:
                raise ValueError
            code, count = int(words[0]), int(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line: {line!r}") from None
        if code in counts:
            raise MeasureError(f"{path}:{number}: code {code} given twice")
        counts[code] = count

    if closed is None:
        raise MeasureError(f"{path}: no closing line, the file is cut short")
    if sorted(counts) != list(range(closed)):
        raise MeasureError(f"{path}: codes 0 to {closed - 1} expected, found {len(counts)}")
    return [counts[code] for code in range(closed)]
