#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py   Code of a 600 ns interval across the supply range
# ----------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import column, shrink  # noqa: E402
from benches.spice import run_bench, run_deck, values  # noqa: E402
from measure.codes import read_conversion  # noqa: E402
from measure.linearity import MeasureError  # noqa: E402
from measure.loop import line_lengths  # noqa: E402
from measure.waveform import crossings, pulses  # noqa: E402

INTERVAL = 600e-9
RELEASE = 1e-9              # rst_n
SETTLE_SLOTS = 15           # from the lock voltage, the probe included
RESULT_CYCLES = 8           # stop, done, two cycles to valid, margin
VLOOP_LOW = 0.0             # V, the search runs from here to the supply
VLOOP_STEP = 0.6 / 1024     # V, 0.59 mV
TAP = 24
VECTORS = ["v(clkcol)", "v(stop)", "v(valid)", "v(ovf)", "v(err)", "v(xcol.pulse)",
           f"v(xcol.xline.tap{TAP})"] + [f"v(code{bit})" for bit in range(13)]


def lock_voltage(run, supply, name):
    """Loop-node voltage at which the reference just vanishes, searched up to the supply."""
    text = shrink.deck(run["header"], run["netlist"], column.ROOT, supply, run["period"], shrink.SETTLE_SLOW,
                       drive="vloop", low=VLOOP_LOW, high=supply, step=VLOOP_STEP, lock_only=True)
    text = text.replace("vdd   vdd   0 {vdd}", f".param vdd={supply}\nvdd   vdd   0 {{vdd}}")
    try:
        return shrink.lock_point(values(run_deck(run["folder"], name, text)), supply, VLOOP_LOW, supply, VLOOP_STEP)
    except MeasureError as failure:
        raise MeasureError(f"lock search at {supply} V: {failure}") from None


def convert(run, supply, name):
    """Settles from the lock voltage and converts the interval.

    Returns the code, the stop's phase, the line length at the probe, the lock
    voltage and the number of references before the conversion.
    """
    vloop = lock_voltage(run, supply, f"{name}_lock")
    period = run["period"]
    laser_cycle = column.probe_cycle(RELEASE, period, SETTLE_SLOTS) + 5
    laser = column.edge(laser_cycle, period)
    stop = laser + INTERVAL + RESULT_CYCLES * period
    text = column.deck(run, supply, release=RELEASE, conversions=[(laser_cycle - 6, laser_cycle, 140, INTERVAL)],
                       stop=stop, vectors=VECTORS, vloop=vloop)
    wave = column.simulate(run, name, text)
    time = wave["time"]
    half = supply / 2

    clock = crossings(time, wave["v(clkcol)"], half, "rise")
    laser_edge = clock[clock > laser][0]
    stop_edge = crossings(time, wave["v(stop)"], half, "rise")
    stop_edge = stop_edge[stop_edge > laser_edge][0]
    before = clock[clock <= stop_edge][-1]

    try:
        code = read_conversion(wave, stop_edge, half)
    except MeasureError as failure:
        raise MeasureError(f"at {supply} V: {failure}") from None

    references = [pulse for pulse in pulses(time, wave["v(xcol.pulse)"], half) if pulse[0] < laser_edge - period]
    if not references:
        raise MeasureError(f"at {supply} V: no reference before the conversion")
    lengths = line_lengths(references, pulses(time, wave[f"v(xcol.xline.tap{TAP})"], half), TAP)
    return code, stop_edge - before, lengths[-1][1], vloop, len(references)


def main():
    run = column.environment()
    supplies = {"low": float(os.environ["SIGNOFF_VDD_LOW"]), "typical": run["vdd"],
                "high": float(os.environ["SIGNOFF_VDD_HIGH"])}
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {key: pool.submit(convert, run, supply, f"supply_{key}") for key, supply in supplies.items()}
        results = {key: job.result() for key, job in jobs.items()}

    for key, (code, phase, length, vloop, slots) in results.items():
        print(f"code_{key} = {code}")
        print(f"settle_slots_{key} = {slots}")
        print(f"stop_phase_{key}_ps = {phase * 1e12:.1f}")
        if length is None:
            print(f"line_{key}_unmeasured = 1")
        else:
            print(f"line_{key}_ns = {length * 1e9:.4f}")
        print(f"vloop_lock_{key}_v = {vloop:.4f}")
    typical = results["typical"][0]
    move = max(abs(code - typical) for code, *_ in results.values())
    print(f"code_move_lsb = {move}")


if __name__ == "__main__":
    run_bench("supply", main)
