# radarcolumn

radarcolumn is one column of a direct time-of-flight lidar image sensor on IHP
SG13G2. It turns the time from a laser edge to the first stop from its SPAD pixel
into a 13-bit code with a 156.25 ps LSB over 1.28 us, from a 1.2 V core supply in
sg13_lv devices. An 8-bit coarse counter with a carry counts whole periods of the
200 MHz clock. A pulse-shrinking delay line of 32 static CMOS stages interpolates
the stop's fraction of the last period in 5 fine bits, and a delay-locked loop
holds the line's total shrink to one clock period with no trim.

## 1. Design

The interval generator makes a pulse from the stop to the next rising clock edge,
widened by a fixed offset. Each stage starves its rising edge and leaves its
falling edge free, so the pulse narrows by s = tr - tf in every stage, and a
set-reset latch at each tap records whether the pulse is still there. The code is

    code = 32 * (Nc - 1) + 31 - k

with Nc the rising edges after the laser edge up to the one that ends the pulse and
k the number of latches set. Between conversions the generator takes a clock edge
as its stop every second cycle, and the last latch steers a charge pump onto the
loop capacitor so that the reference pulse just vanishes at tap 32.

    stop --+                                          +--> q[32:1] ---+
           v                                          |               v
    clk -> interval_gen --pulse--> shrink_line -------+        tdc_control
           ^   |                      ^ vbias         | latch 32      |  code valid ovf err
           |   +-- done --------------------------------------------> |
           +-- cal arm <---------------------------------------------+
                                      |                               |
                 vbias_buffer <-- loop_filter <-- charge_pump <-- up dn
                      ^          (cap_cmim, replica     ^
                      |           preset)               |
                      +------------ bias_ref -----------+

The analog blocks are hand-written SPICE subcircuits in circuits/, one block a
file. tdc_control is synthesisable SystemVerilog in rtl/ and runs inside ngspice
through d_cosim on Icarus, with every control output reaching the blocks through a
kit standard-cell buffer in transistors.

## 2. Results

RESULTS_TABLE

## 3. Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the project's benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in signoff/pending, which CI prints.

The test command runs pytest, the control testbench and `signoff run` on each
configuration in signoff/:

    make test

The main job, the frame bench at the typical corner with its figures printed:

    make frame CORNER=tt

Any other bench runs the same way (`make shrink`, `make startup`, `make supply`,
`make power`).

RUNTIME_TABLE

## 4. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the column top radarcolumn.sp |
| rtl/ | tdc_control.sv, its d_cosim wrapper and the Icarus build |
| tb/ | self-checking testbench of tdc_control |
| benches/ | ngspice decks, command benches and the SPAD pixel model |
| measure/ | Python measurement code (DNL and INL, raw files, loop and code checks) |
| tests/ | pytest, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the copy of the locked limits, radarcolumn.toml and pending |
| doc/ | design_review.rst and failures.rst |

Python packages come from PyPI (pytest and numpy, in requirements.txt). ngspice 45,
Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT and `signoff` are taken from the
machine, and .ci/run stops if one is missing.
