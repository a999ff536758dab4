#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py   Code of a 600 ns interval across the supply range
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import column, shrink  # noqa: E402
from measure.codes import code_from_levels  # noqa: E402
from measure.linearity import MeasureError  # noqa: E402
from measure.loop import line_lengths  # noqa: E402
from measure.waveform import crossings, pulses  # noqa: E402

INTERVAL = 600e-9
SETTLE_CYCLES = 60          # 30 slots from the preset lock voltage
CONV_CYCLE = SETTLE_CYCLES + 2
LASER_CYCLE = CONV_CYCLE + 6
VLOOP_LOW = 0.0
VLOOP_HIGH = 0.6
TAP = 24
VECTORS = ["v(clkcol)", "v(stop)", "v(valid)", "v(ovf)", "v(err)", "v(xcol.pulse)",
           f"v(xcol.xline.tap{TAP})"] + [f"v(code{bit})" for bit in range(13)]


def lock_voltage(run, supply, name):
    """Loop-node voltage at which the reference just vanishes, by bisection."""
    text = shrink.deck(run["header"], run["netlist"], column.ROOT, supply, run["period"],
                       shrink.SETTLE_SLOW, drive="vloop", low=VLOOP_LOW, high=VLOOP_HIGH, lock_only=True)
    text = text.replace("vdd   vdd   0 {vdd}", f".param vdd={supply}\nvdd   vdd   0 {{vdd}}")
    path = run["folder"] / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run["folder"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run["folder"] / f"{name}.log").write_text(log)
    found = shrink.values(log, "")
    states = found.get("bisect_q32", [])
    if result.returncode != 0 or len(states) != shrink.BISECT_STEPS:
        raise MeasureError(f"the lock bisection at {supply} V failed, see {name}.log")
    if all(state > supply / 2 for state in states) or all(state <= supply / 2 for state in states):
        raise MeasureError(f"no lock point between {VLOOP_LOW} and {VLOOP_HIGH} V at {supply} V")
    return found["vlock"][0]


def convert(run, supply, name):
    """Settles from the lock voltage, converts the interval, returns code, phase and line length."""
    vloop = lock_voltage(run, supply, f"{name}_lock")
    period = run["period"]
    laser = column.edge(LASER_CYCLE, period)
    stop = laser + INTERVAL + 30 * period
    text = column.deck(run, supply, release=1e-9, conversions=[(CONV_CYCLE, LASER_CYCLE, 140, INTERVAL)],
                       stop=stop, vectors=VECTORS, vloop=vloop)
    wave = column.simulate(run, name, text)
    time = wave["time"]
    half = supply / 2

    clock = crossings(time, wave["v(clkcol)"], half, "rise")
    laser_edge = clock[clock > laser][0]
    stop_edge = crossings(time, wave["v(stop)"], half, "rise")
    stop_edge = stop_edge[stop_edge > laser_edge][0]
    before = clock[clock <= stop_edge][-1]

    valid = crossings(time, wave["v(valid)"], half, "rise")
    valid = valid[valid > stop_edge]
    if valid.size == 0:
        raise MeasureError(f"no valid code at {supply} V")
    sample = time.searchsorted(valid[0] + 0.5e-9)
    for flag in ("ovf", "err"):
        if wave[f"v({flag})"][sample] > half:
            raise MeasureError(f"the conversion at {supply} V raised {flag}")
    code = code_from_levels([wave[f"v(code{bit})"][sample] for bit in range(13)], half)

    references = [pulse for pulse in pulses(time, wave["v(xcol.pulse)"], half) if pulse[0] < laser_edge - period]
    lengths = line_lengths(references, pulses(time, wave[f"v(xcol.xline.tap{TAP})"], half), TAP)
    return code, stop_edge - before, lengths[-1][1], vloop


def main():
    run = column.environment()
    supplies = {"low": float(os.environ["SIGNOFF_VDD_LOW"]), "typical": run["vdd"],
                "high": float(os.environ["SIGNOFF_VDD_HIGH"])}
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {key: pool.submit(convert, run, supply, f"supply_{key}") for key, supply in supplies.items()}
        results = {key: job.result() for key, job in jobs.items()}

    for key, (code, phase, length, vloop) in results.items():
        print(f"code_{key} = {code}")
        print(f"stop_phase_{key}_ps = {phase * 1e12:.1f}")
        print(f"line_{key}_ns = {length * 1e9:.4f}")
        print(f"vloop_lock_{key}_v = {vloop:.4f}")
    typical = results["typical"][0]
    move = max(abs(code - typical) for code, _, _, _ in results.values())
    print(f"code_move_lsb = {move}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, IndexError, KeyError) as failure:
        print(f"supply: {failure}", file=sys.stderr)
        sys.exit(1)
