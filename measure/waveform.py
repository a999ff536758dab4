# ----------------------------------------------------------------------------
# waveform.py   ngspice raw files, crossings and pulse widths
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure.linearity import MeasureError


def read_raw(path):
    """Vectors of a real transient raw file that ngspice wrote in binary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")

    header = data[:marker].decode("ascii", "replace").splitlines()
    names, count, points, flags = [], None, None, ""
    reading = False
    for line in header:
        if reading:
            words = line.split()
            if len(words) >= 2:
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            reading = True
        elif key == "Flags":
            flags = value.strip()
        elif key in ("No. Variables", "No. Points"):
            if not value.strip().isdigit():
                raise MeasureError(f"{path}: unreadable header line {line!r}")
            if key == "No. Variables":
                count = int(value)
            else:
                points = int(value)
    if count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: unreadable header")
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data is not a transient")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {count * points * 8} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level upward (rise) or downward (fall), interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings: time and value must match and hold two points")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"crossings: edge must be rise or fall, not {edge!r}")

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level):
    """(start, width) of every complete high pulse, from its level crossings."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for start in rises:
        after = falls[falls > start]
        if after.size:
            found.append((float(start), float(after[0] - start)))
    return found
