# ----------------------------------------------------------------------------
# line_blocks.py   Block runs and model runs of the line model
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

from benches import shrink
from benches.spice import run_deck, values
from measure.linearity import MeasureError
from measure.model_figures import copy_figures, stage_rows, tap_widths
from measure.waveform import read_raw

ROOT = Path(__file__).resolve().parents[1]
STAGES = 32

# ---- Stage table ------------------------------------------------------------
# Fixed points at every corner. They hold the lock voltage of every corner
# (0.50 V at ff_cold to 0.65 V at ss_cold) with a point to spare on each side.
TABLE_VBIAS = (0.475, 0.525, 0.575, 0.625, 0.675)
TABLE_WIDTH = 3e-9              # s, 1.1 ns still left after stage 3 at 0.475 V, ss_cold
EDGE = 0.3e-9                   # s, first input edge, after the clears
RAMP = 50e-12                   # s, source edges ahead of the kit buffers
MAX_STEP = 5e-12                # s, largest time step of the stage and line runs

# vbias is held through a small resistance, as the agreement row asks for a
# fixed starving-gate voltage. Behind 1 kohm, about the follower's output
# resistance, the line's own edges moved vbias by 13 mV peak to peak at
# 0.6 V and tt, and its shrink fell by 0.9 % against the same line on a held
# bias.
VBIAS_SOURCE = 10               # ohm

# ---- Model ------------------------------------------------------------------
MODEL_SOURCES = ("line_table.sv", "shrink_line_model.sv", "tdc_model.sv")
FATAL = re.compile(r"(?m)^(FATAL|ERROR|.*: error:)")


def header_lines(run, title):
    return [title, f'.include "{run["header"]}"', f'.include "{run["netlist"]}"']


def clears():
    """Latch clears through kit buffers, released before the first edge."""
    return [
        "vclr  clrs 0 pwl(0 0 0.05n 0 0.10n {vdd})",
        "xbclr clr_n      clrs vdd 0 sg13g2_buf_2",
        "xblst clr_last_n clrs vdd 0 sg13g2_buf_1",
    ]


def input_pulse(width):
    return f"pwl(0 0 {EDGE:.4e} 0 {EDGE + RAMP:.4e} {{vdd}} {EDGE + width:.4e} {{vdd}} {EDGE + width + RAMP:.4e} 0)"


def options(gmin_steps=False):
    """Source stepping at once, as in the shrink bench, where gmin stepping
    fails at ss_cold on the nodes between series devices. The operating
    point of bias_ref needs gmin stepping, so its decks keep it."""
    return ".option method=gear reltol=1e-4 rshunt=1e12" + ("" if gmin_steps else " gminsteps=0")


# ---- Stage table --------------------------------------------------------------

def stage_table_deck(run, points=TABLE_VBIAS):
    """One stage at each vbias, loaded as in the line.

    Two stages drive it and two follow it, each tap carrying a latch and the
    line's 2 fF of wire. With one stage on each side it shrank 2.5 % more
    than a stage inside the line at 0.6 V and tt, and with two 0.3 % less.
    """
    half = run["vdd"] / 2
    lines = header_lines(run, "line model stage table") + [
        "",
        "* ---- Sources ---------------------------------------------------------------",
        "vdd   vdd  0 {vdd}",
        *clears(),
        f"vin   ins  0 {input_pulse(TABLE_WIDTH)}",
    ]
    for index, vbias in enumerate(points, start=1):
        taps = [f"in{index}"] + [f"t{index}_{stage}" for stage in range(1, 6)]
        lines += [
            "",
            f"* chain at {vbias} V",
            f"vb{index}    vbs{index} 0 {vbias}",
            f"rb{index}    vbs{index} vbias{index} {VBIAS_SOURCE}",
            f"xbin{index}  {taps[0]} ins vdd 0 sg13g2_buf_1",
        ]
        for stage in range(1, 6):
            tap = taps[stage]
            lines += [
                f"xs{index}_{stage} {taps[stage - 1]} {tap} vbias{index} vdd 0 shrink_stage",
                f"xl{index}_{stage} {tap} clr_n q{index}_{stage} vdd 0 tap_latch",
                f"cw{index}_{stage} {tap} 0 2f",
                f"cq{index}_{stage} q{index}_{stage} 0 10f",
            ]
    stop = EDGE + TABLE_WIDTH + 2e-9
    saved = " ".join(f"v(t{index}_2) v(t{index}_3)" for index in range(1, len(points) + 1))
    lines += ["", options(), "", ".control", f"save {saved}", f"tran {MAX_STEP:.4g} {stop:.4g}"]
    for index in range(1, len(points) + 1):
        before, after = f"v(t{index}_2)", f"v(t{index}_3)"
        lines += [
            f"let win{index} = -1",
            f"let wout{index} = -1",
            f"let rise{index} = -1",
            f"meas tran win{index} trig {before} val={half} rise=1 targ {before} val={half} fall=1",
            f"meas tran wout{index} trig {after} val={half} rise=1 targ {after} val={half} fall=1",
            f"meas tran rise{index} trig {before} val={half} rise=1 targ {after} val={half} rise=1",
            f"let shrink{index} = win{index} - wout{index}",
            f"echo stage{index}_shrink = $&shrink{index}",
            f"echo stage{index}_rise = $&rise{index}",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def stage_table(run, points=TABLE_VBIAS, name="stage_table"):
    """Rows of (vbias, shrink, rise) of the stage, in V and ps."""
    return stage_rows(values(run_deck(run["folder"], name, stage_table_deck(run, points))), points)


# ---- Line ---------------------------------------------------------------------

def line_deck(run, vbias, width, stop, raw):
    """shrink_line as the column holds it, driven through a kit buffer, at a held vbias."""
    outputs = " ".join(f"q{tap}" for tap in range(1, STAGES + 1))
    taps = " ".join(f"v(xl.tap{tap})" for tap in range(1, STAGES + 1))
    lines = header_lines(run, "line model line run") + [
        f'.include "{ROOT}/circuits/shrink_line.sp"',
        "",
        "* ---- Sources ---------------------------------------------------------------",
        "vdd   vdd  0 {vdd}",
        *clears(),
        f"vin   ins  0 {input_pulse(width)}",
        "xbin  in   ins vdd 0 sg13g2_buf_1",
        f"vb    vbs  0 {vbias}",
        f"rb    vbs  vbias {VBIAS_SOURCE}",
        "",
        "* ---- Line ------------------------------------------------------------------",
        f"xl    in vbias clr_n clr_last_n {outputs} vdd 0 shrink_line",
        "",
        options(),
        "",
        ".control",
        f"save {taps}",
        f"tran {MAX_STEP:.4g} {stop:.4g}",
        "set filetype=binary",
        f"write {raw} {taps}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def line_widths(run, vbias, width, stop, name="line"):
    """Pulse width at each tap of the line in ps, None where no whole pulse arrived."""
    raw = run["folder"] / f"{name}.raw"
    run_deck(run["folder"], name, line_deck(run, vbias, width, stop, raw))
    return tap_widths(read_raw(raw), run["vdd"] / 2, STAGES)


# ---- Interval generator --------------------------------------------------------

def generator_deck(run, vbias):
    """interval_gen loaded by the line's first stage: one reference, then the capture point.

    The capture point is bisected as the shrink bench bisects it, with the
    same nutmeg.
    """
    period = run["period"]
    lines = header_lines(run, "line model interval generator") + [
        "",
        "* ---- Sources ---------------------------------------------------------------",
        f".param per={period} cal_level={{vdd}} tstop=1",
        f".param part={shrink.GENERATOR} clk_low=0 clk_high={{vdd}} clk_at={shrink.EDGE:g}",
        "vdd   vdd   0 {vdd}",
        f"vb    vbs   0 {vbias}",
        f"rb    vbs   vbias {VBIAS_SOURCE}",
        "vclk  clks  0 pulse({clk_low} {clk_high} {clk_at} 50p 50p {per/2 - 50p} {per})",
        "varm  arms  0 pwl(0 0 0.05n 0 0.10n {vdd})",
        "vcal  cals  0 {cal_level}",
        "vstop stops 0 pwl(0 0 {tstop} 0 {tstop + 50p} {vdd})",
        "xbclk clk   clks  vdd 0 sg13g2_buf_1",
        "xbarm arm   arms  vdd 0 sg13g2_buf_1",
        "xbcal cal   cals  vdd 0 sg13g2_buf_1",
        "xbstp stop  stops vdd 0 sg13g2_buf_1",
        "",
        "* ---- Generator and the line's first stage ----------------------------------",
        "xg    clk stop cal arm pulse done vdd 0 interval_gen",
        "xs1   pulse tap1 vbias vdd 0 shrink_stage",
        "cw_in pulse 0 2f",
        "cw_tap1 tap1 0 2f",
        "",
        options(),
        "",
        ".control",
        "let end_delay = 0",
        "let width = -1",
        "let pulse_end = -1",
        "",
        "* reference, one period plus Toff'",
        "save v(pulse)",
        f"tran 20p {shrink.EDGE + 2 * period:.4g}",
        f"meas tran width trig v(pulse) val={run['vdd'] / 2} rise=1 targ v(pulse) val={run['vdd'] / 2} fall=1",
        f"meas tran pulse_end when v(pulse)={run['vdd'] / 2} fall=1",
        f"let end_delay = pulse_end - {shrink.EDGE + period:.6g}",
        "echo reference_width = $&width",
        "echo end_delay = $&end_delay",
        "",
        "alterparam cal_level = 0",
        *shrink.capture_control(run["vdd"], period),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def generator(run, vbias, name="generator"):
    """Toff' and the capture point in ps."""
    found = values(run_deck(run["folder"], name, generator_deck(run, vbias)))
    width = found.get("reference_width", [-1])[-1]
    if width <= run["period"] or found.get("end_delay", [-1])[-1] <= 0:
        raise MeasureError("the reference pulse was not measured")
    return (width - run["period"]) * 1e12, shrink.capture_point(found, run["vdd"])


# ---- Latch copies -----------------------------------------------------------------

COPY_WIDE = 1.0e-9              # s, test pulse that gives the drive stages' shrink
COPY_SETTLE = 1.5e-9            # s, after the pulse has passed both drive stages
COPY_WIDE_STEP = 10e-12         # s, largest time step of the wide run
COPY_STEP = 20e-12              # s, largest time step of the search runs, as in the shrink bench
SEARCH_NOMINAL = (192e-12, 192e-12, 7)      # centre above the drive shrink, half span, halvings
SEARCH_MISMATCH = (48e-12, 6)               # half span about the nominal threshold, halvings


def copy_deck(run, header, copies, vbias, centres, span, runs):
    """Latch copies, each behind a kit buffer and two drive stages and loaded by a next stage.

    The last copy is tap_latch_last. The first run sends every copy a wide
    pulse, which gives each copy's drive shrink and the shrink of its second
    drive stage alone. Each later run bisects every copy's input width
    between no set and set, all copies at once, over the span either side of
    the copy's centre, which is a threshold at the tap in seconds.
    """
    half = run["vdd"] / 2
    numbers = range(1, copies + 1)
    lines = [
        "line model latch copies",
        f'.include "{header}"',
        f'.include "{run["netlist"]}"',
        "",
        "* ---- Sources ---------------------------------------------------------------",
        ".param " + " ".join(f"w{j}={COPY_WIDE:g}" for j in numbers),
        "vdd   vdd  0 {vdd}",
        f"vb    vbs  0 {vbias}",
        f"rb    vbs  vbias {VBIAS_SOURCE}",
        *clears(),
    ]
    for j in numbers:
        latch = "tap_latch_last" if j == copies else "tap_latch"
        lines += [
            "",
            f"vc{j}  cs{j} 0 pwl(0 0 {EDGE:.4e} 0 {{{EDGE:.4e} + {RAMP:.4e}}} {{vdd}} "
            f"{{{EDGE:.4e} + w{j}}} {{vdd}} {{{EDGE:.4e} + w{j} + {RAMP:.4e}}} 0)",
            f"xcb{j} ci{j} cs{j} vdd 0 sg13g2_buf_1",
            f"xca{j} ci{j} ca{j} vbias vdd 0 shrink_stage",
            f"xcd{j} ca{j} ct{j} vbias vdd 0 shrink_stage",
            f"xcn{j} ct{j} cn{j} vbias vdd 0 shrink_stage",
            f"xla{j} ca{j} clr_n qa{j} vdd 0 tap_latch",
            f"xlt{j} ct{j} clr_n qt{j} vdd 0 {latch}",
            f"cwa{j} ca{j} 0 2f",
            f"cwt{j} ct{j} 0 2f",
            f"cwn{j} cn{j} 0 2f",
            f"cqa{j} qa{j} 0 10f",
            f"cqt{j} qt{j} 0 10f",
        ]
    lines += ["", options(), "", ".control"]
    for j in numbers:
        lines += [f"let {name}{j} = -1" for name in ("low", "high", "probe", "drive", "stage", "in", "wa", "wt",
                                                      "in_low", "in_high")]
    lines += [
        "let runs = 0",
        "let level = 0",
        "let widest = 0",
        "let decide = 0",
        "let ending = 0",
        "",
        "* drive shrinks",
        "save " + " ".join(f"v(ci{j}) v(ca{j}) v(ct{j})" for j in numbers),
        f"tran {COPY_WIDE_STEP:.4g} {EDGE + COPY_WIDE + COPY_SETTLE:.4g}",
    ]
    for j, centre in zip(numbers, centres):
        lines += [
            f"meas tran in{j} trig v(ci{j}) val={half} rise=1 targ v(ci{j}) val={half} fall=1",
            f"meas tran wa{j} trig v(ca{j}) val={half} rise=1 targ v(ca{j}) val={half} fall=1",
            f"meas tran wt{j} trig v(ct{j}) val={half} rise=1 targ v(ct{j}) val={half} fall=1",
            f"let drive{j} = in{j} - wt{j}",
            f"let stage{j} = wa{j} - wt{j}",
            f"echo copy{j}_drive = $&drive{j}",
            f"echo copy{j}_stage = $&stage{j}",
            "* source width that gives the centre at the tap",
            f"let probe{j} = {COPY_WIDE:g} - in{j} + drive{j} + {centre:.6g}",
            f"let low{j} = probe{j} - {span:g}",
            f"let high{j} = probe{j} + {span:g}",
            f"if high{j} > widest",
            f"  let widest = high{j}",
            "end",
        ]
    lines += [
        f"let decide = {EDGE} + widest + {COPY_SETTLE:g}",
        "* Each run ends 20 ps after the decision, because $& gives six digits",
        "* and a stop rounded down leaves the decision outside the run.",
        "let ending = decide + 20p",
        "",
        "* thresholds",
        f"while runs < {runs}",
        *[f"  alterparam w{j} = $&probe{j}" for j in numbers],
        "  reset",
        "  save " + " ".join(f"v(ci{j}) v(qt{j})" for j in numbers),
        f"  tran {COPY_STEP:.4g} $&ending",
    ]
    for j in numbers:
        lines += [
            f"  let in{j} = -1",
            f"  meas tran in{j} trig v(ci{j}) val={half} rise=1 targ v(ci{j}) val={half} fall=1",
            "  let level = -1",
            f"  meas tran level find v(qt{j}) at=$&decide",
            "  if level < -0.5",
            "    echo copy_unread = 1",
            "  end",
            f"  if level > {half}",
            f"    let high{j} = probe{j}",
            f"    let in_high{j} = in{j}",
            "  else",
            f"    let low{j} = probe{j}",
            f"    let in_low{j} = in{j}",
            "  end",
            f"  let probe{j} = (low{j} + high{j}) / 2",
        ]
    lines += ["  let runs = runs + 1", "end"]
    for j in numbers:
        lines += [f"echo copy{j}_in_low = $&in_low{j}", f"echo copy{j}_in_high = $&in_high{j}"]
    return "\n".join(lines + [".endc", ".end", ""])


def nominal_latches(run, vbias, name="latches"):
    """Set thresholds at the tap of tap_latch and tap_latch_last, nominal devices, in ps."""
    centre, span, runs = SEARCH_NOMINAL
    text = copy_deck(run, run["header"], 2, vbias, [centre, centre], span, runs)
    thresholds, _ = copy_figures(values(run_deck(run["folder"], name, text)), 2)
    return thresholds


def mismatch_copies(run, vbias, count, threshold, threshold_last, name="mismatch"):
    """Thresholds and second-stage shrinks of copies under the kit's mismatch, in ps."""
    span, runs = SEARCH_MISMATCH
    centres = [threshold * 1e-12] * (count - 1) + [threshold_last * 1e-12]
    text = copy_deck(run, mismatch_header(run), count, vbias, centres, span, runs)
    return copy_figures(values(run_deck(run["folder"], name, text)), count)


def mismatch_header(run):
    """The run's header with the kit's MOS sections swapped for their mismatch sections.

    signoff selects the mismatch sections only for rows run with samples, and
    the model's rows have none, so this header is the bench's own. The seed
    stays the one that signoff set.
    """
    text = Path(run["header"]).read_text()
    section = re.compile(r"(?m)^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_[a-z]+)\s*$")
    if len(section.findall(text)) != 2:
        raise MeasureError("the header does not select two MOS sections of the kit")
    path = run["folder"] / "mismatch_header.spice"
    path.write_text(section.sub(r"\1_mismatch", text))
    return path


# ---- Loop blocks ------------------------------------------------------------------

AC_LOW = 1e6                    # Hz, where the follower's gain is read
FOLLOWER_STEP = 0.002           # V, of vloop, for the DC gain


def follower_deck(run, vbias):
    """bias_ref and vbias_buffer loading an idle line: vloop at the vbias given, gain and pole."""
    lines = header_lines(run, "line model follower") + [
        "",
        "vdd   vdd  0 {vdd}",
        "vl    vloop 0 dc 0.2 ac 1",
        "xref  nbias pbias vdd 0 bias_ref",
        "xfol  vloop vbias pbias vdd 0 vbias_buffer",
        "cw_vbias vbias 0 40f",
        "xin   idle 0 vdd 0 sg13g2_buf_1",
    ]
    taps = ["idle"] + [f"t{j}" for j in range(1, STAGES + 1)]
    for j in range(1, STAGES + 1):
        lines.append(f"xs{j} {taps[j - 1]} {taps[j]} vbias vdd 0 shrink_stage")
    lines += [
        "",
        options(gmin_steps=True),
        "",
        ".control",
        "let vloop_at = -1",
        "let gain = -1",
        "let corner = -1",
        "let low_gain = -1",
        "dc vl 0 0.9 0.002",
        f"meas dc vloop_at when v(vbias)={vbias}",
        "echo vloop_at = $&vloop_at",
        "alter vl dc = $&vloop_at",
        f"ac dec 50 {AC_LOW:g} 1e11",
        f"meas ac low_gain find vm(vbias) at={AC_LOW:g}",
        "let corner_gain = low_gain / sqrt(2)",
        "meas ac corner when vm(vbias)=corner_gain fall=1",
        "echo follower_gain = $&low_gain",
        "echo follower_corner = $&corner",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pump_deck(run, vloop):
    """bias_ref, charge_pump, loop_filter and vbias_buffer: one up and one down correction from vloop."""
    period = run["period"]
    up = 5e-9
    down = up + period + 5e-9
    stop = down + period + 3e-9

    def window(start):
        return (f"pwl(0 0 {start:.4e} 0 {start + RAMP:.4e} {{vdd}} {start + period:.4e} {{vdd}} "
                f"{start + period + RAMP:.4e} 0)")

    lines = header_lines(run, "line model pump") + [
        "",
        "vdd   vdd  0 {vdd}",
        f"vup   ups  0 {window(up)}",
        f"vdn   dns  0 {window(down)}",
        "xbup  up   ups vdd 0 sg13g2_buf_1",
        "xbdn  dn   dns vdd 0 sg13g2_buf_1",
        "xbpr  preset 0 vdd 0 sg13g2_buf_1",
        "xref  nbias pbias vdd 0 bias_ref",
        "xpump up dn nbias pbias vloop vdd 0 charge_pump",
        "xfilt vloop preset nbias vdd 0 loop_filter",
        "xfol  vloop vbias pbias vdd 0 vbias_buffer",
        f".ic v(vloop)={vloop:.6f}",
        "",
        options(gmin_steps=True),
        "",
        ".control",
        "save v(vloop)",
        f"tran 20p {stop:.4g}",
        "let first = v(vloop)[0]",
        "echo vloop_first = $&first",
    ]
    for name, at in (("before_up", up - 0.5e-9), ("after_up", up + period + 2e-9),
                     ("before_down", down - 0.5e-9), ("after_down", down + period + 2e-9)):
        lines += [f"let {name} = -1", f"meas tran {name} find v(vloop) at={at:.4e}", f"echo {name} = $&{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


# ---- Model --------------------------------------------------------------------

def parameter_text(rows, settings):
    """Parameter file of the model: the stage table, then one setting a line."""
    lines = [f"stage {vbias:.6f} {shrink:.6f} {rise:.6f}" for vbias, shrink, rise in rows]
    lines += [f"{name} {value:.9g}" for name, value in settings.items()]
    return "\n".join(lines) + "\n"


def run_model(run, bench, rows, settings, arguments=(), sources=MODEL_SOURCES):
    """Builds the model with one of its benches in Icarus, runs it and returns its log."""
    folder = run["folder"]
    parameters = folder / f"{bench}.txt"
    parameters.write_text(parameter_text(rows, settings))
    image = folder / f"{bench}.vvp"
    sources = [str(ROOT / "model" / name) for name in (*sources, f"{bench}.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        (folder / f"{bench}.build.log").write_text(build.stdout + build.stderr)
        raise MeasureError(f"iverilog failed on {bench}, see {bench}.build.log")
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    if result.returncode != 0 or FATAL.search(log):
        raise MeasureError(f"the model run {bench} failed, see {bench}.log")
    return log
