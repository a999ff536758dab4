# ----------------------------------------------------------------------------
# model_figures.py   Figures of the line model and its block runs
# ----------------------------------------------------------------------------
import math
from pathlib import Path

from measure.linearity import MeasureError, _check_numbers, dnl_inl, transition_code_widths, worst
from measure.waveform import pulses

FULL_PS = 300.0         # a tap pulse at least this wide has both edges apart


# ---- Block runs ---------------------------------------------------------------

def stage_rows(found, points):
    """(vbias, shrink, rise) in V and ps for each table point of a stage-table run."""
    rows = []
    for index, vbias in enumerate(points, start=1):
        try:
            shrink = found[f"stage{index}_shrink"][-1] * 1e12
            rise = found[f"stage{index}_rise"][-1] * 1e12
        except KeyError:
            raise MeasureError(f"stage at {vbias} V was not measured") from None
        if not 0 < shrink < rise:
            raise MeasureError(f"stage at {vbias} V: shrink {shrink:.2f} ps and rise {rise:.2f} ps")
        rows.append((vbias, shrink, rise))
    shrinks = [shrink for _, shrink, _ in rows]
    if any(later >= earlier for earlier, later in zip(shrinks, shrinks[1:])):
        raise MeasureError("the stage shrink does not fall as vbias rises")
    return rows


def tap_widths(wave, level, taps=32, node="v(xl.tap{})"):
    """Width in ps of the first pulse at each tap of a line run, None where none ends."""
    if "time" not in wave:
        raise MeasureError("the run has no time vector")
    widths = []
    for tap in range(1, taps + 1):
        name = node.format(tap)
        if name not in wave:
            raise MeasureError(f"{name} missing from the run")
        found = pulses(wave["time"], wave[name], level)
        widths.append(found[0][1] * 1e12 if found else None)
    return widths


def line_span(widths, least=17):
    """First and last tap of the widest span of whole pulses from tap 1.

    The span ends at the deepest tap that still carries a whole pulse, and it
    must reach at least tap least.
    """
    if not widths or widths[0] is None or widths[0] < FULL_PS:
        raise MeasureError("no whole pulse at tap 1")
    last = 1
    for tap, width in enumerate(widths, start=1):
        if width is None or width < FULL_PS:
            break
        last = tap
    if last < least:
        raise MeasureError(f"the pulse is whole only up to tap {last}, tap {least} needed")
    return 1, last


def line_shrink(widths, first, last):
    """Mean shrink a stage in ps between two taps of a run."""
    if not 1 <= first < last <= len(widths):
        raise MeasureError(f"taps {first} to {last} do not span the line")
    if widths[first - 1] is None or widths[last - 1] is None:
        raise MeasureError(f"no whole pulse at tap {first} or tap {last}")
    return (widths[first - 1] - widths[last - 1]) / (last - first)


def error_pct(model, reference):
    """Distance of the model from the reference, in percent of the reference."""
    for value, what in ((model, "model"), (reference, "reference")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what} is not a finite number")
    if reference <= 0:
        raise MeasureError("the reference must be positive")
    return 100.0 * abs(model - reference) / reference


# ---- Model runs -----------------------------------------------------------------

def seed_linearity(transitions, capture, period):
    """Worst DNL and INL of one mismatch draw, in LSB."""
    dnl, inl = dnl_inl(transition_code_widths(transitions, capture, period))
    return worst(dnl), worst(inl)


def passing_share(values, limit):
    """Share of the values at or below the limit."""
    values = _check_numbers(values, "values")
    return sum(1 for value in values if value <= limit) / len(values)


def averaged_inl(times, means):
    """Largest distance of the mean codes from their least-squares line, in codes (LSB).

    The gain and offset of the fit are taken out, so that only the shape of
    the transfer curve is left.
    """
    times = _check_numbers(times, "times")
    means = _check_numbers(means, "means")
    if len(times) != len(means) or len(times) < 3:
        raise MeasureError("times and means must match and hold three points")
    count = len(times)
    mean_time = sum(times) / count
    mean_code = sum(means) / count
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread <= 0:
        raise MeasureError("the times do not spread")
    slope = sum((time - mean_time) * (code - mean_code) for time, code in zip(times, means)) / spread
    if slope <= 0:
        raise MeasureError("the mean code does not rise with time")
    return max(abs(code - mean_code - slope * (time - mean_time)) for time, code in zip(times, means))


def copy_figures(found, count):
    """Set threshold at the tap and second-stage shrink of each latch copy, in ps.

    A threshold is the input width that just sets the copy, less the wide
    pulse's shrink through its two drive stages, so that it is referred to
    the tap as the line's tap widths are.
    """
    if "copy_unread" in found:
        raise MeasureError("a latch copy was not read")
    thresholds, shrinks = [], []
    for copy in range(1, count + 1):
        try:
            drive = found[f"copy{copy}_drive"][-1]
            stage = found[f"copy{copy}_stage"][-1]
            below = found[f"copy{copy}_in_low"][-1]
            above = found[f"copy{copy}_in_high"][-1]
        except KeyError:
            raise MeasureError(f"latch copy {copy} was not measured") from None
        if not 0 < stage < drive:
            raise MeasureError(f"latch copy {copy}: drive shrink {drive * 1e12:.1f} ps, stage {stage * 1e12:.1f} ps")
        if below <= 0 or above <= 0:
            raise MeasureError(f"latch copy {copy} sets outside its search")
        if not 0 < above - below < 10e-12:
            raise MeasureError(f"latch copy {copy} was not searched down to its step")
        thresholds.append(((below + above) / 2 - drive) * 1e12)
        shrinks.append(stage * 1e12)
    return thresholds, shrinks


def pump_steps(found, vloop, tolerance=1e-3):
    """Loop-node steps of one up and one down correction in V, both positive."""
    try:
        first = found["vloop_first"][-1]
        before_up, after_up = found["before_up"][-1], found["after_up"][-1]
        before_down, after_down = found["before_down"][-1], found["after_down"][-1]
    except KeyError:
        raise MeasureError("the pump run was not measured") from None
    if abs(first - vloop) > tolerance:
        raise MeasureError(f"the loop node started at {first:.4f} V against {vloop:.4f} V set")
    up, down = after_up - before_up, before_down - after_down
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump steps of {up * 1e3:+.4f} and {-down * 1e3:+.4f} mV")
    return up, down


def follower(found):
    """vloop at the vbias asked for, small-signal gain and time constant in ps."""
    try:
        vloop = found["vloop_at"][-1]
        gain = found["follower_gain"][-1]
        corner = found["follower_corner"][-1]
    except KeyError:
        raise MeasureError("the follower run was not measured") from None
    if vloop <= 0 or not 0 < gain <= 1.05 or corner <= 0:
        raise MeasureError(f"follower at vloop {vloop:.3f} V, gain {gain:.3f}, corner {corner:.3g} Hz")
    return vloop, gain, 1e12 / (2 * math.pi * corner)


def read_columns(path, columns):
    """Rows of numbers from a model output file with a closing 'end N' line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows, closed = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if closed is not None:
            raise MeasureError(f"{path}:{number}: text after the closing line")
        if words[0] == "end" and len(words) == 2 and words[1].isdigit():
            closed = int(words[1])
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} values, {columns} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line: {line!r}") from None
    if closed is None:
        raise MeasureError(f"{path}: no closing line, the file is cut short")
    if closed != len(rows):
        raise MeasureError(f"{path}: {len(rows)} rows, the closing line says {closed}")
    return rows


def fold(counts, fine=32):
    """Hits of each fine code over the whole periods of a full-range histogram.

    The first and last periods are left out, because code 0 also holds the
    stops clamped before the first edge and the last code those past the range.
    """
    counts = _check_numbers(counts, "histogram")
    if len(counts) % fine or len(counts) < 3 * fine:
        raise MeasureError(f"{len(counts)} codes do not make whole periods of {fine}")
    folded = [0] * fine
    for code in range(fine, len(counts) - fine):
        folded[code % fine] += counts[code]
    return folded


def table_vbias(rows, shrink):
    """vbias at which the table's stage shrinks by the given amount, log-linear between rows."""
    for (low_v, low_s, _), (high_v, high_s, _) in zip(rows, rows[1:]):
        if high_s <= shrink <= low_s:
            share = math.log(low_s / shrink) / math.log(low_s / high_s)
            return low_v + share * (high_v - low_v)
    raise MeasureError(f"a shrink of {shrink:.1f} ps lies outside the stage table")
