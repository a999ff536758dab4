# ----------------------------------------------------------------------------
# test_waveform.py   Tests of the raw reader and the crossings
# ----------------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from measure.linearity import MeasureError
from measure.waveform import crossings, pulses, read_raw


def _ramp_pulse(start, width, edge=10e-12, step=1e-12, stop=5e-9):
    time = np.arange(0.0, stop, step)
    value = np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return time, 1.2 * value


# Crossings

def test_rise_and_fall_times_of_a_known_pulse():
    time, value = _ramp_pulse(1e-9, 2e-9)
    assert crossings(time, value, 0.6, "rise")[0] == pytest.approx(1.005e-9, abs=1e-14)
    assert crossings(time, value, 0.6, "fall")[0] == pytest.approx(3.005e-9, abs=1e-14)


def test_swapped_edge_is_told_apart():
    time, value = _ramp_pulse(1e-9, 2e-9)
    rise = crossings(time, value, 0.6, "rise")[0]
    fall = crossings(time, value, 0.6, "fall")[0]
    assert fall - rise == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("widths", [(1e-9, 0.5e-9), (0.5e-9, 1e-9)])
def test_pulse_widths_in_both_orders(widths):
    time, first = _ramp_pulse(0.5e-9, widths[0])
    _, second = _ramp_pulse(3e-9, widths[1])
    found = pulses(time, first + second, 0.6)
    assert [round(width * 1e12) for _, width in found] == [round(w * 1e12) for w in widths]


def test_bad_edge_name_fails():
    time, value = _ramp_pulse(1e-9, 1e-9)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.6, "up")


def test_mismatched_vectors_fail():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")


# Raw files

def test_raw_file_from_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""rc pulse
v1 a 0 pulse(0 1 1n 10p 10p 2n 10n)
r1 a b 1k
c1 b 0 1p
.tran 5p 6n
.control
set filetype=binary
run
write {tmp_path}/rc.raw v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    vectors = read_raw(tmp_path / "rc.raw")
    width = pulses(vectors["time"], vectors["v(a)"], 0.5)[0][1]
    assert width == pytest.approx(2.01e-9, rel=1e-3)
    # the RC output crosses half swing one time constant times ln 2 after the input
    delay = crossings(vectors["time"], vectors["v(b)"], 0.5, "rise")[0] - 1.005e-9
    assert delay == pytest.approx(1e-9 * np.log(2), rel=0.02)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_raw_file_fails(tmp_path):
    header = b"Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    path = tmp_path / "cut.raw"
    path.write_bytes(header + np.zeros(5, dtype="<f8").tobytes())
    with pytest.raises(MeasureError, match="bytes of data"):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: t\nNo. Points: x\nBinary:\n")
    with pytest.raises(MeasureError, match="unreadable header"):
        read_raw(path)
