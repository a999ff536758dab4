#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# shrink.py   Line lock point, stage shrinks and linearity
# ----------------------------------------------------------------------------
"""All runs share one ngspice session, so they see one mismatch draw."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spice import run_bench, run_deck, values  # noqa: E402
from measure.linearity import MeasureError, dnl_inl, fine_code_widths, worst  # noqa: E402

STAGES = 32
BISECT_LOW = 0.40                  # V, pulse vanishes early
BISECT_HIGH = 0.80                 # V, pulse survives the line
BISECT_STEPS = 10                  # 0.4 mV, under 10 ps of line length
EDGE = 0.8e-9                      # first rising clock edge, after the clear
SETTLE = 3.5e-9                    # after E1, latch 32 resolved
SETTLE_SLOW = 6.0e-9               # the same at slow process
WIDE = 0.5e-9                      # added clock period of the wide run
THERM_CODES = (6.5, 22.5)          # stop times of the polarity check, in LSB


def deck(header, netlist, root, vdd, period, settle, drive="vbias", low=None, high=None, lock_only=False):
    half = vdd / 2
    taps = ["pulse"] + [f"xl.tap{j}" for j in range(1, STAGES + 1)]
    outputs = " ".join(f"q{j}" for j in range(1, STAGES + 1))
    bisect_stop = EDGE + period + settle
    wide_period = period + WIDE
    wide_stop = EDGE + wide_period + settle
    therm_stop = EDGE + period + settle

    low = BISECT_LOW if low is None else low
    high = BISECT_HIGH if high is None else high
    if drive == "vbias":
        knob = [
            "* The real follower has about 1 ns of time constant on 0.3 pF.",
            "vb    vbs   0 {vb}",
            "rb    vbs   vbias 3k",
        ]
    else:
        knob = [
            "* loop node held, follower and bias in transistors",
            "vb    vloop 0 {vb}",
            "xref  nbias pbias vdd 0 bias_ref",
            "xfol  vloop vbias pbias vdd 0 vbias_buffer",
        ]

    lines = [
        "shrink line lock and linearity",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/circuits/shrink_line.sp"',
        "",
        "* ---- Sources ---------------------------------------------------------------",
        f".param vb={low} per={period} cal_level={vdd} tstop=1",
        "vdd   vdd   0 {vdd}",
        "",
        *knob,
        "",
        "* control through kit buffers",
        f"vclk  clks  0 pulse(0 {{vdd}} {EDGE} 50p 50p {{per/2 - 50p}} {{per}})",
        "varm  arms  0 pwl(0 0 0.05n 0 0.10n {vdd})",
        "vclr  clrs  0 pwl(0 0 0.05n 0 0.10n {vdd})",
        "vcal  cals  0 {cal_level}",
        "vstop stops 0 pwl(0 0 {tstop} 0 {tstop + 50p} {vdd})",
        "xbclk clk   clks  vdd 0 sg13g2_buf_1",
        "xbarm arm   arms  vdd 0 sg13g2_buf_1",
        "xbclr clr_n clrs  vdd 0 sg13g2_buf_1",
        "xbcal cal   cals  vdd 0 sg13g2_buf_1",
        "xbstp stop  stops vdd 0 sg13g2_buf_1",
        "",
        "* ---- Device under test -----------------------------------------------------",
        "xg    clk stop cal arm pulse done vdd 0 interval_gen",
        f"xl    pulse vbias clr_n clr_n {outputs} vdd 0 shrink_line",
        "",
        "* The operating point fails at ss_cold on nodes between series devices.",
        "* A 1 Tohm shunt on every node lets it converge and leaks under 1 pA.",
        "* Gmin stepping fails here and took 20 s of each operating point before",
        "* source stepping found it; gminsteps=0 goes to source stepping at once",
        "* and gives the same solution to six digits.",
        ".option method=gear reltol=1e-4 rshunt=1e12 gminsteps=0",
        "",
        ".control",
        "",
        "* ---- Lock point by bisection ------------------------------------------------",
        "save v(q32)",
        "* Every vector that outlives one run is made here, before the first run,",
        "* so that it lives in the const plot and later runs see its updates.",
        "let middle = 0",
        "let vlock = 0",
        "let last_state = -1",
        "let delta = 0",
        "let tf0 = 0",
        "let tf1 = 0",
        "let tstop0 = 0",
        "let tstop1 = 0",
        f"let low = {low}",
        f"let high = {high}",
        "let step = 0",
        f"while step < {BISECT_STEPS}",
        "  let middle = (low + high) / 2",
        "  alterparam vb = $&middle",
        "  reset",
        f"  tran 20p {bisect_stop:.4g}",
        "  let last_state = -1",
        f"  meas tran last_state find v(q32) at={bisect_stop - 0.1e-9:.4g}",
        "  echo bisect_vb = $&middle",
        "  echo bisect_q32 = $&last_state",
        f"  if last_state > {half}",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let step = step + 1",
        "end",
        "let vlock = (low + high) / 2",
        "echo vlock = $&vlock",
        "",
    ]
    if lock_only:
        return "\n".join(lines + [".endc", ".end", ""])
    lines += [
        "* ---- Widths at the lock point ------------------------------------------------",
        "* At lock the pulse is a runt near tap 32, so every width comes from a",
        "* reference pulse made wider by a longer clock period. The shrink of a",
        "* stage does not depend on the pulse width once both edges are apart.",
        "alterparam vb = $&vlock",
        f"alterparam per = {wide_period:.6g}",
        "reset",
        "save " + " ".join(f"v({node})" for node in taps),
        f"tran 20p {wide_stop:.4g}",
    ]
    for j, node in enumerate(taps):
        lines.append(f"let w{j} = -1")
        lines.append(f"meas tran w{j} trig v({node}) val={half} rise=1 targ v({node}) val={half} fall=1")
        lines.append(f"echo width{j} = $&w{j}")
    lines += [
        "let rise32 = -1",
        "let fall32 = -1",
        f"meas tran rise32 trig v(pulse) val={half} rise=1 targ v(xl.tap32) val={half} rise=1",
        f"meas tran fall32 trig v(pulse) val={half} fall=1 targ v(xl.tap32) val={half} fall=1",
        "echo rise32 = $&rise32",
        "echo fall32 = $&fall32",
        "",
        "* ---- Latch polarity, two conversions ----------------------------------------",
        "* The stops fall in the middle of a fine code, found from this run's delta.",
        f"let delta = w0 - w{STAGES} - {period}",
        "alterparam cal_level = 0",
        f"alterparam per = {period}",
        "save " + " ".join(f"v(q{j})" for j in range(1, STAGES + 1)),
    ]
    for index, code in enumerate(THERM_CODES):
        lines += [
            f"let tf{index} = {code * period / STAGES} - delta",
            f"let tstop{index} = {EDGE + period} - tf{index}",
            f"alterparam tstop = $&tstop{index}",
            "reset",
            f"tran 20p {therm_stop:.4g}",
            f"echo therm{index}_tf = $&tf{index}",
        ]
        for j in range(1, STAGES + 1):
            lines.append(f"let k{j} = -1")
            lines.append(f"meas tran k{j} find v(q{j}) at={therm_stop - 0.1e-9:.4g}")
            lines.append(f"echo therm{index}_q{j} = $&k{j}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lock_point(found, vdd, low=BISECT_LOW, high=BISECT_HIGH):
    """Lock voltage of a bisection log, once every step read a latch and the ends differ."""
    states = found.get("bisect_q32", [])
    if len(states) != BISECT_STEPS or min(states) < -0.5:
        raise MeasureError("a bisection step has no latch reading")
    if all(state > vdd / 2 for state in states) or all(state <= vdd / 2 for state in states):
        raise MeasureError(f"lock point not bracketed in {low} to {high} V")
    return found["vlock"][0]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(os.environ.get("SIGNOFF_TCLK", "5e-9"))
    root = Path.cwd()
    folder.mkdir(parents=True, exist_ok=True)

    settle = SETTLE_SLOW if os.environ.get("SIGNOFF_PROCESS") == "ss" else SETTLE
    found = values(run_deck(folder, "shrink", deck(header, netlist, root, vdd, period, settle)))
    vlock = lock_point(found, vdd)

    # widths and shrinks
    widths = [found.get(f"width{j}", [-1])[0] * 1e12 for j in range(STAGES + 1)]
    if min(widths) <= 0:
        print("shrink: a tap width was not measured", file=sys.stderr)
        return 1
    shrinks = [widths[j - 1] - widths[j] for j in range(1, STAGES + 1)]
    delta = sum(shrinks) - period * 1e12
    toff = widths[0] - (period + WIDE) * 1e12
    rise32, fall32 = found["rise32"][0], found["fall32"][0]
    if rise32 <= 0 or fall32 <= 0:
        print("shrink: edge delays to tap 32 were not measured", file=sys.stderr)
        return 1

    # linearity
    try:
        dnl, inl = dnl_inl(fine_code_widths(shrinks, delta))
    except MeasureError as error:
        print(f"shrink: {error}", file=sys.stderr)
        return 1

    # latch polarity
    therm_ok = 1
    reports = []
    cumulative = [sum(shrinks[:j]) for j in range(1, STAGES + 1)]
    for index in range(len(THERM_CODES)):
        levels = [found.get(f"therm{index}_q{j}", [-1])[0] for j in range(1, STAGES + 1)]
        if min(levels) < -0.5:
            print("shrink: a latch of the polarity check was not read", file=sys.stderr)
            return 1
        bits = [level > vdd / 2 for level in levels]
        k = sum(bits)
        reach = found[f"therm{index}_tf"][0] * 1e12 + delta
        expected = sum(1 for total in cumulative if total < reach)
        # The conversion path adds a common offset to every code, so k may lie
        # one above or below the count from the calibration shrinks.
        if bits != [True] * k + [False] * (STAGES - k) or abs(k - expected) > 1:
            therm_ok = 0
        reports.append((k, expected))

    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"delta_ps = {delta:.2f}")
    print(f"toff_ps = {toff:.2f}")
    print(f"s_mean_ps = {sum(shrinks) / STAGES:.2f}")
    print(f"s_min_ps = {min(shrinks):.2f}")
    print(f"s_max_ps = {max(shrinks):.2f}")
    print(f"tf_ps = {fall32 * 1e12 / STAGES:.2f}")
    print(f"tr32_ns = {rise32 * 1e9:.3f}")
    print(f"vlock_v = {vlock:.4f}")
    for index, (k, expected) in enumerate(reports):
        print(f"therm{index}_k = {k}")
        print(f"therm{index}_k_expected = {expected}")
    print(f"therm_ok = {therm_ok}")
    if not therm_ok:
        print("shrink: the latches do not follow the pulse width", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run_bench("shrink", main)
