#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py   Column power with one conversion in 2 us
# ----------------------------------------------------------------------------
"""The 2 us frame is run as two windows side by side, both from the lock
voltage: the first microsecond, which holds the conversion, and 500 ns of
calibration alone, which stands for the second microsecond. In lock the
calibration is stationary, so the frame's mean power is the mean of the two
windows' mean powers, and the bench ends in about half the time of one 2 us
run, which signoff starts among the last.
"""

import re
from concurrent.futures import ThreadPoolExecutor
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import column, supply  # noqa: E402
from benches.spice import run_bench  # noqa: E402
from measure.linearity import MeasureError  # noqa: E402

RELEASE = 1e-9              # rst_n
SETTLE_SLOTS = 15           # from the lock voltage
FRAME = 2e-6
# Length and tolerance of each window. The windows' mean power does not rest on
# the timing of single edges, so the conversion window runs at 1e-3. The
# calibration window stopped 318 ns into it with 'timestep too small' at 1e-3 (tt,
# one run), and runs at the frame's 2e-4.
WINDOWS = {"conversion": (1e-6, 1e-3), "calibration": (0.5e-6, 2e-4)}
CONV_DELAY = 20             # cycles from the window's start to conv
PHOTON = 600e-9
VECTORS = ["i(vcolumn)", "v(vdd)"]
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def vcd_window(source, target, start, stop):
    """Writes the part of a VCD between two times, in seconds, as a dump of its own.

    The values held at the start open the new dump at time zero, so that
    OpenSTA rates every net's activity over the window alone. Icarus writes
    the time scale on the line after $timescale.
    """
    lines = source.read_text().splitlines()
    try:
        end = lines.index("$enddefinitions $end")
        scale = lines[lines.index("$timescale") + 1].strip()
    except ValueError:
        raise MeasureError(f"{source.name} has no definitions or time scale") from None
    unit = {"1ps": 1e-12, "1fs": 1e-15, "1ns": 1e-9}.get(scale)
    if unit is None:
        raise MeasureError(f"{source.name} has the time scale {scale!r}")
    first, last = round(start / unit), round(stop / unit)
    held, changes, now = {}, [], 0
    for line in lines[end + 1:]:
        word = line.strip()
        if not word or word.startswith("$"):
            continue
        if word.startswith("#"):
            now = int(word[1:])
            if now > last:
                break
            if now > first:
                changes.append(f"#{now - first}")
            continue
        if word[0] in "bBrR":
            value, name = word.split()
        else:
            value, name = word[0], word[1:]
        if now <= first:
            held[name] = word
        else:
            changes.append(word)
    if not held:
        raise MeasureError(f"{source.name} holds no values before the window")
    body = ["#0", "$dumpvars", *held.values(), "$end", *changes, f"#{last - first}"]
    target.write_text("\n".join(lines[:end + 1] + body) + "\n")


def logic_power(run, start, stop):
    """Power of the synthesised control from OpenSTA, with the run's own activity in the window."""
    dump = run["folder"] / "tdc_control.vcd"
    if not dump.is_file():
        raise MeasureError("the co-simulation wrote no activity file")
    vcd = run["folder"] / "tdc_control_window.vcd"
    vcd_window(dump, vcd, start, stop)
    script = run["folder"] / "power_logic.tcl"
    script.write_text(f"""read_liberty $::env(PDK_ROOT)/{LIBERTY}
read_verilog {column.ROOT}/build/rtl/tdc_control_synth.v
link_design tdc_control
create_clock -name clk -period {run["period"] * 1e9:.4f} [get_ports clk]
read_vcd -scope tdc_control_cosim/control {vcd}
report_power
exit
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            cwd=run["folder"])
    log = result.stdout + result.stderr
    (run["folder"] / "power_logic.log").write_text(log)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    annotated = re.search(r"Annotated (\d+) pin activities", log)
    if result.returncode != 0 or not total:
        raise MeasureError("OpenSTA gave no total power, see power_logic.log")
    if annotated:
        print(f"logic_annotated_pins_{run['folder'].name} = {annotated[1]}")
    return float(total[4])


def window(run, vloop, key):
    """Analog and logic power of one window after the settling slots."""
    length, reltol = WINDOWS[key]
    period = run["period"]
    start_cycle = column.first_slot(RELEASE, period) + 2 * SETTLE_SLOTS
    conv_cycle = start_cycle + CONV_DELAY
    start = column.edge(start_cycle, period)
    stop = start + length
    conversions = [(conv_cycle, conv_cycle + 6, 140, PHOTON)] if key == "conversion" else []
    text = column.deck(run, run["vdd"], release=RELEASE, conversions=conversions, stop=stop, vectors=VECTORS,
                       vloop=vloop, control="tdc_control_gates.vvp", reltol=reltol)
    wave = column.simulate(run, "power", text)
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasureError("the power window holds too few time points")

    # The ammeter current flows from vdd into the column.
    analog = np.trapezoid(wave["i(vcolumn)"][inside] * wave["v(vdd)"][inside], time[inside]) / length
    return analog, logic_power(run, start, stop)


def main():
    run = column.environment()
    vloop = supply.lock_voltage(run, run["vdd"], "power_lock")

    # Each window runs in a folder of its own, for its deck, its control and its activity dump.
    runs = {}
    for key in WINDOWS:
        folder = run["folder"] / key
        folder.mkdir(exist_ok=True)
        runs[key] = run | {"folder": folder}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(window, each, vloop, key) for key, each in runs.items()}
        results = {key: job.result() for key, job in jobs.items()}

    for key, (analog, logic) in results.items():
        print(f"analog_{key}_uw = {analog * 1e6:.2f}")
        print(f"logic_{key}_uw = {logic * 1e6:.2f}")
    # Each window stands for one microsecond of the frame.
    analog = sum(analog for analog, _ in results.values()) * 1e-6 / FRAME
    logic = sum(logic for _, logic in results.values()) * 1e-6 / FRAME
    print(f"analog_uw = {analog * 1e6:.2f}")
    print(f"logic_uw = {logic * 1e6:.2f}")
    print(f"column_uw = {(analog + logic) * 1e6:.2f}")


if __name__ == "__main__":
    run_bench("power", main)
