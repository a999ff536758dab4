#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py   Column power with one conversion in 2 us
# ----------------------------------------------------------------------------
import re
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
WINDOW = 2e-6
CONV_DELAY = 20             # cycles from the window's start to conv
PHOTON = 600e-9
RELTOL = 1e-3               # the window's mean power, not the timing of single edges
VECTORS = ["i(vcolumn)", "v(vdd)"]
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def logic_power(run):
    """Power of the synthesised control from OpenSTA, with the run's own activity."""
    vcd = run["folder"] / "tdc_control.vcd"
    if not vcd.is_file():
        raise MeasureError("the co-simulation wrote no activity file")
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
        print(f"logic_annotated_pins = {annotated[1]}")
    return float(total[4])


def main():
    run = column.environment()
    period = run["period"]
    vloop = supply.lock_voltage(run, run["vdd"], "power_lock")

    start_cycle = column.first_slot(RELEASE, period) + 2 * SETTLE_SLOTS
    conv_cycle = start_cycle + CONV_DELAY
    start = column.edge(start_cycle, period)
    stop = start + WINDOW
    text = column.deck(run, run["vdd"], release=RELEASE,
                       conversions=[(conv_cycle, conv_cycle + 6, 140, PHOTON)],
                       stop=stop, vectors=VECTORS, vloop=vloop, control="tdc_control_gates.vvp",
                       reltol=RELTOL)
    wave = column.simulate(run, "power", text)
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasureError("the power window holds too few time points")

    # The ammeter current flows from vdd into the column.
    power = np.trapezoid(wave["i(vcolumn)"][inside] * wave["v(vdd)"][inside], time[inside]) / WINDOW
    logic = logic_power(run)
    print(f"analog_uw = {power * 1e6:.2f}")
    print(f"logic_uw = {logic * 1e6:.2f}")
    print(f"column_uw = {(power + logic) * 1e6:.2f}")


if __name__ == "__main__":
    run_bench("power", main)
