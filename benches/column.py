# ----------------------------------------------------------------------------
# column.py   Whole-column decks for the command benches
# ----------------------------------------------------------------------------
"""Writes and runs decks of the whole column with its control in d_cosim.

The decks match benches/frame.sp, with the sequencer's times and the initial
loop node set by the caller.
"""

import math
import os
from pathlib import Path

from benches.spice import run_deck
from measure.linearity import MeasureError
from measure.waveform import read_raw

ROOT = Path(__file__).resolve().parents[1]
FIRST_EDGE = 2.5e-9
RELEASE_EDGES = 34          # preset falls on the 34th rising edge after rst_n


def environment():
    """Header, netlist, folder and corner of this command-bench run."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "period": float(os.environ["SIGNOFF_TCLK"]),
        }
    except KeyError as missing:
        raise MeasureError(f"signoff did not set {missing}") from None


def edge(cycle, period):
    """Time of a rising clock edge at the clock source."""
    return FIRST_EDGE + cycle * period


def first_slot(release, period):
    """Clock edge that starts the first reference, the one after preset falls."""
    first_after = max(0, math.ceil((release - FIRST_EDGE) / period))
    return first_after + RELEASE_EDGES


def probe_cycle(release, period, slots):
    """Clock edge that starts the last of the given calibration slots, the probe.

    A conv that rises one nanosecond after the edge before is registered on this
    edge, and its laser edge is five cycles later.
    """
    return first_slot(release, period) + 2 * (slots - 1)


def column_control(held):
    """Text of the column and its control, with the column's preset held low or driven by the control."""
    text = (ROOT / "benches" / "column_control.inc").read_text()
    if held:
        return text + "vpreset preset_col 0 0                            $ loop node started at its lock voltage\n"
    return text + "vpreset preset_col preset_d 0                     $ the control presets the loop node\n"


def link_control(run, control):
    """Links the compiled control into the run's folder, under a lower-case name.

    ngspice lower-cases the text of a .model line, so a path with capitals
    in sim_args would name a file that does not exist.
    """
    target = ROOT / "build" / "rtl" / control
    if not target.is_file():
        raise MeasureError(f"{target} is not built")
    name = control.lower()
    link = run["folder"] / name
    try:
        link.symlink_to(target)
    except FileExistsError:
        if link.resolve() != target.resolve():
            raise MeasureError(f"{link} names another file") from None
    return name


def deck(run, supply, release, conversions, stop, vectors, vloop=None, ramp=100e-9, control="tdc_control.vvp",
         reltol=None):
    """A whole-column deck.

    conversions holds (conv cycle, laser cycle, conv length in cycles, photon
    delay after the laser edge) for each conversion. vloop presets the loop
    node by .ic, in which case the supply starts settled and the filter's
    preset is held low. The control would otherwise pull the node to the
    replica level for 34 cycles after rst_n, which undoes the .ic.
    """
    period = run["period"]
    conv = []
    fire = []
    photons = []
    for start, laser, length, photon in conversions:
        rise = edge(start, period) + 1e-9
        fall = rise + length * period
        conv += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {supply}", f"{fall:.6e} {supply}", f"{fall + 50e-12:.6e} 0"]
        fire_rise = edge(laser - 1, period) + 0.5e-9
        fire_fall = edge(laser, period) + 0.5e-9
        fire += [f"{fire_rise:.6e} 0", f"{fire_rise + 50e-12:.6e} {supply}",
                 f"{fire_fall:.6e} {supply}", f"{fire_fall + 50e-12:.6e} 0"]
        photons.append(edge(laser, period) + photon)

    supply_source = f"pwl(0 0 {ramp:.4e} {supply})" if vloop is None else f"{supply}"
    lines = [
        "whole column with the control in d_cosim",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        f'.include "{ROOT}/circuits/shrink_line.sp"',
        f'.include "{ROOT}/circuits/radarcolumn.sp"',
        f'.include "{ROOT}/benches/spad_pixel.sp"',
        f".param vdd={supply}",
        "",
        "* ---- Supply and clock --------------------------------------------------",
        f"vsupply supply 0 {supply_source}",
        "rsupply supply vdd 0.5",
        "vcolumn vdd vdd_col 0",
        f"vclock  clock_source 0 pulse(0 {supply} {FIRST_EDGE:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
        "rclock  clock_source clock_in 100",
        "xclock  clkcol clock_in vdd 0 sg13g2_buf_4",
        "",
        "* ---- Array sequencer ----------------------------------------------------",
        f"vreset  reset_source 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {supply})",
        "xreset  rst_n reset_source vdd 0 sg13g2_buf_1",
        f"vconv   conv_source 0 pwl(0 0 {' '.join(conv)})",
        "xconv   conv conv_source vdd 0 sg13g2_buf_1",
        f"vfire   fire_source 0 pwl(0 0 {' '.join(fire)})",
        "xfire   fire fire_source vdd 0 sg13g2_buf_1",
        "",
        "* ---- SPAD pixels on the stop line ---------------------------------------",
    ]
    pixels = []
    for index, photon in enumerate(photons, start=1):
        lines.append(f"xpixel{index} stop{index} vdd 0 spad_pixel t_photon={photon:.6e}")
        pixels.append(f"stop{index}")
    if not pixels:
        lines.append("xstopbuf stop 0 vdd 0 sg13g2_buf_1                  $ no photon, stop held low")
    elif len(pixels) == 1:
        lines.append("xstopbuf stop stop1 vdd 0 sg13g2_buf_1")
    elif len(pixels) == 2:
        lines.append("xstopor stop stop1 stop2 vdd 0 sg13g2_or2_1")
    else:
        raise MeasureError("at most two conversions a deck")
    lines += [
        "cw_stop stop 0 20f",
        "",
        "* ---- Column and control -------------------------------------------------",
        column_control(held=vloop is not None),
        f'.model  control d_cosim simulation="ivlng" sim_args=["./{link_control(run, control)}"] delay=1p',
        "",
    ]
    if vloop is not None:
        lines.append(f".ic v(xcol.vloop)={vloop:.6f}")
    if reltol is not None:
        lines.append(f".options reltol={reltol:g}")
    lines += [
        f".tran 20p {stop:.6e} 0 200p",
        ".save " + " ".join(vectors),
        ".control",
        "set xtrtol=7",
        "set filetype=binary",
        "run",
        f"write {run['folder']}/{{name}}.raw " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(run, name, text):
    """Runs one deck in the bench's folder and returns its vectors."""
    run_deck(run["folder"], name, text.replace("{name}", name))
    return read_raw(run["folder"] / f"{name}.raw")
