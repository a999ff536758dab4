#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# shrink.py   Line lock point, stage shrinks and linearity
# ----------------------------------------------------------------------------
"""All runs share one ngspice session, so they see one mismatch draw.

The latch thresholds are estimates, taken on separate copies of the latches
in that draw and not on the line's own latches.
"""

import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spice import run_bench, run_deck, values  # noqa: E402
from measure.linearity import MeasureError, dnl_inl, fine_code_widths, worst  # noqa: E402

STAGES = 32
LOCK_LOW = 0.40                    # V, pulse vanishes early; the search runs from here to vdd
LOCK_STEP = 0.4 / 1024             # V, 0.39 mV, about 17 ps of line length at tt
EDGE = 0.8e-9                      # first rising clock edge, after the clear
SETTLE = 3.5e-9                    # after E1, latch 32 resolved
SETTLE_SLOW = 6.0e-9               # the same at slow process
WIDE = 0.5e-9                      # added clock period of the wide run
THERM_CODES = (6.5, 22.5)          # stop times of the polarity check, in LSB

# ---- Lock search ------------------------------------------------------------
COARSE_RUNS = 6                    # at most, before the lattice runs
COARSE_RELTOL = 5e-4               # coarse runs only; the lattice runs keep the deck's 1e-4
COARSE_TMAX = 100e-12              # s, largest step of a coarse run
NEAR = 0.08                        # V, coarse bracket that ends the coarse runs
CLOSE = 1.3                        # inverse shrink over its lock value, below which a secant is used
LATTICE_RUNS = 24                  # at most
PEAK = 0.98                        # V, peak at tap 32 of the runt that just sets latch 32, tt and ss_hot
PEAK_SLOPE = 400.0                 # ps of width a volt of that peak, 250 at tt and 400 at ss_hot
FULL = 300.0                       # ps, a tap pulse at least this wide has both edges apart
GAIN = 10.0                        # ps of width a lattice step, until the runs give it
WIDTH_TAPS = range(0, STAGES + 1, 4)

# ---- Parts of the deck ------------------------------------------------------
LINE, GENERATOR = 0, 1
COPIES_DECK = "shrink_copies.sp"

# ---- Capture point ----------------------------------------------------------
CAPTURE_LOW = -64e-12              # s, stop lead taken as not ended by the edge
CAPTURE_HIGH = 192e-12             # s, stop lead taken as ended by the edge
CAPTURE_STEP = 2e-12               # s, decision resolution
CAPTURE_MARGIN = 100e-12           # s, after the pulse's end at an edge that ends it
CAPTURE_RUNS = 8                   # at most
CAPTURE_FALL = 0.3e-9              # s, first clock fall when the clock starts high

# ---- Latch copies -----------------------------------------------------------
COPY_SPAN = 64e-12                 # s, either side of the centre of the search
COPY_STEP = 2e-12                  # s, decision resolution
COPY_RUNS = 6                      # halvings of twice the span down to the step
COPY_AT = 0.2e-9                   # s, start of each copy's test pulse
COPY_EDGE = 30e-12                 # s, ramp of the test pulses, as a tap's edges
COPY_SETTLE = 0.4e-9               # s, after the widest test pulse, latch resolved
COPY_WIDE = 600e-12                # s, pulse that gives each drive stage's shrink


def width_lines(vdd, next_edge):
    """Nutmeg that sets width, the pulse width projected to tap 32, from the run's tap areas.

    The deepest tap whose pulse is still whole gives the width, less the shrink of
    its last four stages for each stage left. valid stays 0 when the pulse dies
    before tap 4. The input is summed up to the next reference's clock edge, which
    a long run at a fast corner reaches.
    """
    lines = []
    for tap in WIDTH_TAPS:
        node = f"v(pulse) * (time lt {next_edge:.4g})" if tap == 0 else f"v(xl.tap{tap})"
        lines += [f"  let tapint{tap} = integ({node})",
                  f"  let tapn{tap} = length(tapint{tap})",
                  f"  let area{tap} = tapint{tap}[tapn{tap} - 1] * {1e12 / vdd:.9g}"]
    lines += ["  let width = 0", "  let valid = 0"]
    for tap in WIDTH_TAPS[1:]:
        rest = STAGES - tap
        projected = f"area{tap} - {rest} * (area{tap - 4} - area{tap}) / 4" if rest else f"area{tap}"
        lines += [f"  if area{tap} >= {FULL}", f"    let width = {projected}", "    let valid = 1", "  end"]
    lines += ["  let total = area0 - width", "  let peak = vecmax(v(xl.tap32))"]
    return lines


def copy_deck(header, netlist):
    """Deck of the latch copies, sourced in the line's session.

    Each copy sits behind a drive stage and is loaded by a next stage and the
    wires, as a latch in the line is. The copies have a deck of their own,
    because in a branch of the line's deck they added about 1.2 s of parsing
    to every reset of the line.
    """
    ramp = f"{COPY_EDGE * 1e12:g}p"
    lines = [
        "shrink line latch copies",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* ---- Sources ---------------------------------------------------------------",
        f".param vb={LOCK_LOW} copy_at={COPY_AT:g} "
        + " ".join(f"copy_w{j}={COPY_WIDE:g}" for j in range(1, STAGES + 1)),
        "vdd   vdd       0 {vdd}",
        "vb    copy_bias 0 {vb}",
        "vclr  clr_n     0 pwl(0 0 0.05n 0 0.10n {vdd})",
        "",
        "* ---- Latch copies ----------------------------------------------------------",
    ]
    for j in range(1, STAGES + 1):
        latch = "tap_latch_last" if j == STAGES else "tap_latch"
        lines += [
            f"vc{j:<3} copy_in{j:<3} 0 pwl(0 0 {{copy_at}} 0 {{copy_at + {ramp}}} {{vdd}} "
            f"{{copy_at + copy_w{j}}} {{vdd}} {{copy_at + copy_w{j} + {ramp}}} 0)",
            f"xcd{j:<3} copy_in{j:<3} copy_tap{j:<3} copy_bias vdd 0 shrink_stage",
            f"xcn{j:<3} copy_tap{j:<3} copy_next{j:<3} copy_bias vdd 0 shrink_stage",
            f"xcl{j:<3} copy_tap{j:<3} clr_n copy_q{j:<3} vdd 0 {latch}",
            f"cct{j:<3} copy_tap{j:<3} 0 2f",
            f"ccn{j:<3} copy_next{j:<3} 0 2f",
            f"ccq{j:<3} copy_q{j:<3} 0 10f",
            "",
        ]
    lines += [
        "* Source stepping at once, as in the line's deck. The first Newton attempt",
        "* fails here and took 1.5 s of each 2 s operating point, so it is skipped.",
        ".option method=gear reltol=1e-4 rshunt=1e12 gminsteps=0 noopiter",
        ".end",
        "",
    ]
    return "\n".join(lines)


def capture_control(vdd, period):
    """Nutmeg that bisects the stop lead before an edge down to the capture point, on part GENERATOR."""
    half = vdd / 2
    first = CAPTURE_FALL + period / 2
    return [
        "* ---- Capture point ---------------------------------------------------------",
        "* Conversions on the generator alone, with the line's first stage as its",
        "* load. A stop is taken by the edge when the pulse has ended shortly after",
        "* that edge plus the end delay of the wide run, so each run stops there.",
        "* The clock starts high, so that the replica flip-flop is reset by a",
        "* falling edge before the first rising one, which comes 2.8 ns in instead",
        "* of 5.8 ns. Runs at a loose tolerance moved the capture point by 14 ps,",
        "* so every run keeps the deck's own. The bisection ends when two runs 2 ps",
        "* apart disagree.",
        "setplot const",
        f"let cap_early = {CAPTURE_LOW:.4g}",
        f"let cap_late = {CAPTURE_HIGH:.4g}",
        "let cap_runs = 0",
        "let cap_lead = 0",
        "let cap_stop = 0",
        "let cap_level = 0",
        f"let cap_decide = {first:.6g} + end_delay + {CAPTURE_MARGIN:.4g}",
        "let cap_tran = cap_decide + 20p",
        f"alterparam part = {GENERATOR}",
        f"alterparam clk_low = {vdd}",
        "alterparam clk_high = 0",
        f"alterparam clk_at = {CAPTURE_FALL:g}",
        f"while cap_late - cap_early > {1.01 * CAPTURE_STEP:.4g} & cap_runs < {CAPTURE_RUNS}",
        "  let cap_lead = (cap_early + cap_late) / 2",
        f"  let cap_stop = {first:.6g} - cap_lead",
        "  alterparam tstop = $&cap_stop",
        "  reset",
        "  option noopiter",
        "  save v(pulse)",
        "  tran 20p $&cap_tran",
        "  let cap_level = -1",
        "  meas tran cap_level find v(pulse) at=$&cap_decide",
        "  echo capture_lead = $&cap_lead",
        "  echo capture_level = $&cap_level",
        f"  if cap_level < {half}",
        "    let cap_late = cap_lead",
        "  else",
        "    let cap_early = cap_lead",
        "  end",
        "  let cap_runs = cap_runs + 1",
        "end",
        "",
    ]


def copy_control(vdd):
    """Nutmeg that bisects each latch copy's set threshold, all copies at once, in the copies' deck."""
    half = vdd / 2
    copies = range(1, STAGES + 1)
    lines = [
        "* ---- Latch thresholds, estimated on copies ---------------------------------",
        "* The first run sends every copy a wide pulse, which gives each drive",
        "* stage's own shrink, so that a threshold is referred to the tap as the",
        "* line's tap widths are. Each later run gives every copy one test pulse of",
        "* its own width, and each copy bisects around the width at tap 32 that just",
        "* sets latch 32 in the line, plus its own drive stage's shrink. A single",
        "* pulse shrinks 20 to 50 ps less than a stage in the running line, so a",
        "* search centred on the line's shrink ran off its end at ss_hot. Every",
        "* pulse is the first after the operating point, because a drive stage",
        "* shrank a pulse 0.5 ns after another by 28 ps more than one 1 ns after it.",
        "setplot const",
        f"let copy_stop = {COPY_AT + COPY_WIDE + COPY_SETTLE:.4g}",
        "let copy_runs = 0",
        "let copy_level = 0",
        "let copy_widest = 0",
        "let copy_decide = 0",
        "let copy_tran = 0",
    ]
    for j in copies:
        lines += [f"let copy_low{j} = 0", f"let copy_high{j} = 0", f"let copy_probe{j} = 0",
                  f"let copy_shrink{j} = -1"]
    lines += [
        f"source {COPIES_DECK}",
        "alterparam vb = $&vlock",
        "",
        "* drive stage shrinks",
        "reset",
        "save " + " ".join(f"v(copy_tap{j})" for j in copies),
        "tran 20p $&copy_stop",
    ]
    for j in copies:
        lines += [f"let copy_tw{j} = -1",
                  f"meas tran copy_tw{j} trig v(copy_tap{j}) val={half} rise=1 targ v(copy_tap{j}) val={half} fall=1",
                  f"let copy_shrink{j} = {COPY_WIDE} - copy_tw{j}",
                  f"let copy_probe{j} = copy_base + copy_shrink{j}",
                  f"let copy_low{j} = copy_probe{j} - {COPY_SPAN}",
                  f"let copy_high{j} = copy_probe{j} + {COPY_SPAN}",
                  f"if copy_shrink{j} > copy_widest",
                  f"  let copy_widest = copy_shrink{j}",
                  "end"]
    lines += [
        f"let copy_decide = {COPY_AT} + copy_base + copy_widest + {COPY_SPAN} + {COPY_SETTLE}",
        "* Each run ends 20 ps after the decision, because $& gives six digits and",
        "* a stop rounded down left the decision outside the run.",
        "let copy_tran = copy_decide + 20p",
        "",
        "* thresholds",
        f"while copy_runs < {COPY_RUNS}",
        *[f"  alterparam copy_w{j} = $&copy_probe{j}" for j in copies],
        "  reset",
        "  save " + " ".join(f"v(copy_q{j})" for j in copies),
        "  tran 20p $&copy_tran",
    ]
    for j in copies:
        lines += [
            "  let copy_level = -1",
            f"  meas tran copy_level find v(copy_q{j}) at=$&copy_decide",
            f"  if copy_level > {half}",
            f"    let copy_high{j} = copy_probe{j}",
            "  else",
            f"    let copy_low{j} = copy_probe{j}",
            "  end",
            "  if copy_level < -0.5",
            "    echo copy_unread = 1",
            "  end",
            f"  let copy_probe{j} = (copy_low{j} + copy_high{j}) / 2",
        ]
    lines += ["  let copy_runs = copy_runs + 1", "end", "echo copy_base = $&copy_base"]
    for j in copies:
        lines += [f"echo copy{j}_low = $&copy_low{j}", f"echo copy{j}_high = $&copy_high{j}",
                  f"echo copy{j}_shrink = $&copy_shrink{j}"]
    return lines + [""]


def deck(header, netlist, root, vdd, period, settle, drive="vbias", low=LOCK_LOW, high=None, step=LOCK_STEP,
         lock_only=False):
    half = vdd / 2
    high = vdd if high is None else high
    cells = math.ceil((high - low) / step - 1e-6)
    taps = ["pulse"] + [f"xl.tap{j}" for j in range(1, STAGES + 1)]
    outputs = " ".join(f"q{j}" for j in range(1, STAGES + 1))
    probe_stop = EDGE + period + settle
    wide_period = period + WIDE
    wide_stop = EDGE + wide_period + settle
    therm_stop = EDGE + period + settle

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

    generator = "xg    clk stop cal arm pulse done vdd 0 interval_gen"
    line = f"xl    pulse vbias clr_n clr_n {outputs} vdd 0 shrink_line"
    if lock_only:
        clock = f"vclk  clks  0 pulse(0 {{vdd}} {EDGE} 50p 50p {{per/2 - 50p}} {{per}})"
        parts_params = []
        dut = [generator, line]
    else:
        clock = "vclk  clks  0 pulse({clk_low} {clk_high} {clk_at} 50p 50p {per/2 - 50p} {per})"
        parts_params = [f".param part={LINE} clk_low=0 clk_high={{vdd}} clk_at={EDGE:g}"]
        dut = [
            "* part picks the line with its generator or, for the capture point, the",
            "* generator with the line's first stage as its load. Every device keeps",
            "* its mismatch draw over alterparam and reset, whichever part is left out.",
            generator,
            f".if (part == {LINE})",
            line,
            ".else",
            "xs1   pulse tap1 vbias vdd 0 shrink_stage",
            "cw_in pulse 0 2f",
            "cw_tap1 tap1 0 2f",
            ".endif",
        ]

    lines = [
        "shrink line lock and linearity",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/circuits/shrink_line.sp"',
        "",
        "* ---- Sources ---------------------------------------------------------------",
        f".param vb={low} per={period} cal_level={vdd} tstop=1",
        *parts_params,
        "vdd   vdd   0 {vdd}",
        "",
        *knob,
        "",
        "* control through kit buffers",
        clock,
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
        *dut,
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
        "* ---- Lock point ------------------------------------------------------------",
        "* Coarse runs at a loose tolerance find the pulse width at tap 32 near the",
        "* lock point. The lock is then decided on a lattice of the given step from",
        "* the low end, with the runs of the bench's own tolerance, until two",
        "* neighbouring points disagree. Both must have been run.",
        "save v(q32) " + " ".join(f"v({'pulse' if tap == 0 else f'xl.tap{tap}'})" for tap in WIDTH_TAPS),
        "* Every vector that outlives one run is made here, before the first run,",
        "* so that it lives in the const plot and later runs see its updates.",
    ]
    lasting = ["vprobe", "last_state", "width", "valid", "total", "peak", "target", "coarse", "searching",
               "below_v", "below_u", "below_c", "below_ok", "have_below", "above_v", "above_u", "above_c",
               "have_above", "second_v", "second_u", "have_second", "gain", "point", "lo_k", "hi_k",
               "stride", "side", "last_side", "last_point", "last_width", "last_valid",
               "probed", "gap", "theta", "guessed", "least", "told_point", "told_peak", "have_told", "lattice",
               "found", "vlock", "delta", "tf0", "tf1", "tstop0", "tstop1"]
    if not lock_only:
        lasting += ["end_delay", "copy_base"]
    lines += [f"let {name} = 0" for name in lasting]
    lines += [
        "",
        "* coarse runs",
        f"let vprobe = {(low + high) / 2:.6g}",
        "let searching = 1",
        f"while coarse < {COARSE_RUNS} & searching > 0",
        "  alterparam vb = $&vprobe",
        "  reset",
        f"  option reltol={COARSE_RELTOL:g}",
        f"  tran 20p {probe_stop:.4g} 0 {COARSE_TMAX:.4g}",
        *width_lines(vdd, EDGE + 2 * period),
        "  echo coarse_vb = $&vprobe",
        "  echo coarse_width_ps = $&width",
        "  let coarse = coarse + 1",
        "",
        "  * At lock the line's shrink is close to one clock period, and its inverse",
        "  * is close to linear in the bias.",
        f"  let target = {1 / (period * 1e12):.6g}",
        "  if valid > 0 & total > 0 & 1 / total >= target",
        "    if have_above = 0 | vprobe < above_v",
        "      let second_v = above_v",
        "      let second_u = above_u",
        "      let have_second = have_above",
        "      let above_v = vprobe",
        "      let above_u = 1 / total",
        "      let above_c = width",
        "      let have_above = 1",
        "    end",
        "  else",
        "    if have_below = 0 | vprobe > below_v",
        "      let below_v = vprobe",
        "      let below_u = 0",
        "      if valid > 0",
        "        let below_u = 1 / total",
        "      end",
        "      let below_c = width",
        "      let below_ok = valid",
        "      let have_below = 1",
        "    end",
        "  end",
        "",
        "  * next bias",
        "  if have_below > 0 & have_above > 0",
        "    let vprobe = (below_v + above_v) / 2",
        "    if below_ok > 0",
        "      let vprobe = below_v + (target - below_u) * (above_v - below_v) / (above_u - below_u)",
        f"      if above_v - below_v < {NEAR}",
        "        let searching = 0",
        "      end",
        "    end",
        "  else",
        "    if have_above > 0",
        "      * Far from the lock the inverse flattens out, so a secant through two",
        "      * runs there overshoots, and the low end is taken as its zero.",
        f"      let vprobe = {low} + (above_v - {low}) * target / above_u",
        f"      if have_second > 0 & above_u < {CLOSE} * target",
        "        let vprobe = above_v + (target - above_u) * (second_v - above_v) / (second_u - above_u)",
        "      end",
        f"      if vprobe < {low} | vprobe >= above_v",
        f"        let vprobe = ({low} + above_v) / 2",
        "      end",
        "    else",
        f"      let vprobe = (below_v + {high}) / 2",
        "    end",
        "  end",
        "end",
        "",
        "* first lattice point and the width gained a step",
        f"let gain = {GAIN}",
        "if have_below > 0 & have_above > 0 & below_ok > 0",
        f"  let gain = (above_c - below_c) * {step:.9g} / (above_v - below_v)",
        "end",
        f"let point = floor((vprobe - {low}) / {step:.9g} + 0.5)",
        "if point < 0",
        "  let point = 0",
        "end",
        f"if point > {cells}",
        f"  let point = {cells}",
        "end",
        "",
        "* lattice runs",
        "let lo_k = -1",
        f"let hi_k = {cells + 1}",
        "let stride = 1",
        f"while hi_k - lo_k > 1 & lattice < {LATTICE_RUNS}",
        f"  let vprobe = {low} + point * {step:.9g}",
        "  alterparam vb = $&vprobe",
        "  reset",
        f"  tran 20p {probe_stop:.4g}",
        "  let last_state = -1",
        f"  meas tran last_state find v(q32) at={probe_stop - 0.1e-9:.4g}",
        *width_lines(vdd, EDGE + 2 * period),
        "  echo lattice_vb = $&vprobe",
        "  echo lattice_q32 = $&last_state",
        "  echo lattice_width_ps = $&width",
        "  echo lattice_peak_v = $&peak",
        "  let lattice = lattice + 1",
        "  let probed = point",
        "  let gap = hi_k - lo_k",
        "  let side = -1",
        f"  if last_state > {half}",
        "    let side = 1",
        "  end",
        "  if side > 0",
        "    let hi_k = point",
        "  else",
        "    let lo_k = point",
        "  end",
        "  if valid > 0 & last_valid > 0 & probed <> last_point",
        "    let gain = (width - last_width) / (probed - last_point)",
        "  end",
        "",
        "  * Near the lock the runt's peak tells the distance better than its width.",
        "  let theta = (probed + hi_k) / 2",
        "  let guessed = 1",
        "  if valid > 0",
        f"    let theta = probed + (total - {period * 1e12:.6g}) / gain",
        "  end",
        f"  if peak > {half} & peak < {vdd - 0.05:.4g}",
        f"    let theta = probed + ({PEAK} - peak) * {PEAK_SLOPE} / gain",
        "    if have_told > 0 & probed <> told_point & peak <> told_peak",
        f"      let theta = probed + ({PEAK} - peak) * (probed - told_point) / (peak - told_peak)",
        "    end",
        "    let guessed = 0",
        "    let told_point = probed",
        "    let told_peak = peak",
        "    let have_told = 1",
        "  end",
        "  let point = floor(theta + 0.5)",
        "",
        "  * Grow the step while runs without a telling peak fall on one side, and",
        "  * bisect when a run did not halve the interval, so the count stays bounded.",
        f"  if lo_k >= 0 & hi_k <= {cells}",
        "    if hi_k - lo_k > gap / 2",
        "      let point = floor((lo_k + hi_k) / 2)",
        "    end",
        "  else",
        "    if side = last_side & guessed > 0",
        "      let stride = stride * 2",
        "    end",
        "    let least = floor(stride / 2) * guessed",
        "    if side > 0 & point > probed - least",
        "      let point = probed - least",
        "    end",
        "    if side < 0 & point < probed + least",
        "      let point = probed + least",
        "    end",
        "  end",
        "  let last_side = side",
        "  let last_point = probed",
        "  let last_width = width",
        "  let last_valid = valid",
        "  if point < lo_k + 1",
        "    let point = lo_k + 1",
        "  end",
        "  if point > hi_k - 1",
        "    let point = hi_k - 1",
        "  end",
        f"  if point < 0 | point > {cells}",
        f"    let lattice = {LATTICE_RUNS}",
        "  end",
        "end",
        f"if hi_k - lo_k = 1 & lo_k >= 0 & hi_k <= {cells}",
        "  let found = 1",
        f"  let vlock = {low} + (lo_k + 0.5) * {step:.9g}",
        "end",
        "echo lock_found = $&found",
        "echo vlock = $&vlock",
        "",
    ]
    if lock_only:
        return "\n".join(lines + [".endc", ".end", ""])
    lines += [
        "* The remaining runs need a lock point.",
        "if found > 0",
        "",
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
        "let pulse_end = -1",
        f"meas tran pulse_end when v(pulse)={half} fall=1",
        f"let end_delay = pulse_end - {EDGE + wide_period:.6g}",
        "echo end_delay = $&end_delay",
        f"let copy_base = w{STAGES} - {WIDE}",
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
    lines += ["", *capture_control(vdd, period), *copy_control(vdd), "end", ".endc", ".end", ""]
    return "\n".join(lines)


def bracket(below, above, step, unbracketed, crossed, stopped):
    """Checks that a search's runs below and above its point end a step apart, none crossed."""
    if not below or not above:
        raise MeasureError(unbracketed)
    if max(below) > min(above):
        raise MeasureError(crossed)
    if min(above) - max(below) > 1.01 * step:
        raise MeasureError(f"{stopped}, short of its step")


def lock_point(found, vdd, low=LOCK_LOW, high=None, step=LOCK_STEP):
    """Lock voltage of a search log, once two neighbouring lattice points were run and disagree."""
    high = vdd if high is None else high
    points = found.get("lattice_vb", [])
    states = found.get("lattice_q32", [])
    if not points or len(states) != len(points) or min(states) < -0.5:
        raise MeasureError("a lattice run has no latch reading")
    vanished = [point for point, state in zip(points, states) if state <= vdd / 2]
    survived = [point for point, state in zip(points, states) if state > vdd / 2]
    bracket(vanished, survived, step, f"lock point not bracketed in {low} to {high} V",
            "latch 32 does not follow the bias monotonically", f"lock search stopped after {len(points)} lattice runs")
    vlock = found["vlock"][0]
    # The deck prints six digits, so the ends of its cell agree to a few microvolts.
    if abs(vlock - (max(vanished) + min(survived)) / 2) > 5e-6:
        raise MeasureError("the deck's lock point is not the middle of its last cell")
    return vlock


def capture_point(found, vdd):
    """Capture point in ps, once two runs a step apart disagree and every run agrees with it."""
    leads = found.get("capture_lead", [])
    levels = found.get("capture_level", [])
    if not leads or len(levels) != len(leads) or min(levels) < -0.5:
        raise MeasureError("a capture run has no reading of the pulse")
    taken = [lead for lead, level in zip(leads, levels) if level < vdd / 2]
    missed = [lead for lead, level in zip(leads, levels) if level >= vdd / 2]
    bracket(missed, taken, CAPTURE_STEP,
            f"capture point outside {CAPTURE_LOW * 1e12:g} to {CAPTURE_HIGH * 1e12:g} ps",
            "the edge takes a stop and misses an earlier one", f"capture search stopped after {len(leads)} runs")
    return (min(taken) + max(missed)) / 2 * 1e12


def copy_thresholds(found):
    """Set threshold of each latch copy in ps, referred to its tap as the line's tap widths are.

    A copy's threshold is the input width that just sets it, less the shrink of
    its own drive stage.
    """
    if "copy_unread" in found:
        raise MeasureError("a latch copy was not read")
    base = found["copy_base"][0]
    thresholds = []
    for j in range(1, STAGES + 1):
        low, high = found[f"copy{j}_low"][0], found[f"copy{j}_high"][0]
        shrink = found[f"copy{j}_shrink"][0]
        if not 0 < shrink < COPY_WIDE:
            raise MeasureError(f"drive stage of latch copy {j} has no shrink")
        centre = base + shrink
        if low <= centre - COPY_SPAN * 0.999 or high >= centre + COPY_SPAN * 0.999:
            raise MeasureError(f"latch copy {j} sets outside its search")
        if high - low > 1.01 * COPY_STEP:
            raise MeasureError(f"latch copy {j} was not searched down to its step")
        thresholds.append(((low + high) / 2 - shrink) * 1e12)
    return thresholds


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(os.environ.get("SIGNOFF_TCLK", "5e-9"))
    root = Path.cwd()
    folder.mkdir(parents=True, exist_ok=True)

    settle = SETTLE_SLOW if os.environ.get("SIGNOFF_PROCESS") == "ss" else SETTLE
    (folder / COPIES_DECK).write_text(copy_deck(header, netlist))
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

    # capture point and latch thresholds
    if found["end_delay"][0] <= 0:
        print("shrink: the wide run's pulse end was not measured", file=sys.stderr)
        return 1
    capture = capture_point(found, vdd)
    thresholds = copy_thresholds(found)

    # linearity
    try:
        code_widths = fine_code_widths(shrinks, delta, thresholds, capture)
        dnl, inl = dnl_inl(code_widths)
    except MeasureError as error:
        print(f"shrink: {error}", file=sys.stderr)
        return 1

    # per-code table for the datasheet's plot (doc/plots.py)
    rows = ["# k width_ps dnl_lsb inl_lsb_at_upper_transition"]
    rows += [f"{k} {width:.3f} {dnl[k]:.5f} {inl[k + 1]:.5f}" for k, width in enumerate(code_widths)]
    (folder / "code_widths.txt").write_text("\n".join(rows) + "\n")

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
    print(f"capture_ps = {capture:.1f}")
    print(f"capture_limit_ps = {shrinks[0] - abs(delta):.1f}")
    print(f"copy_threshold_sigma_ps = {statistics.stdev(thresholds):.2f}")
    print(f"copy_threshold_min_ps = {min(thresholds):.2f}")
    print(f"copy_threshold_max_ps = {max(thresholds):.2f}")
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
