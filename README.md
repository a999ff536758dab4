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

At power-up the control holds the loop node at a replica level for 32 cycles
after rst_n rises. Once conv is registered no further slot starts, the last slot
before the conversion is a probe whose decision is not pumped, and the first slot
after it decides nothing, so that a conversion sees the line that the last
reference saw. No flip-flop runs on the free clock: every register is
clock-gated with sg13g2_lgcp_1, and only the latches of four clock gates see
every edge. The coarse counter's two low bits take every counted edge and its
upper bits only the carries.

## 2. Results

Run O is `.ci/run` of commit 5c69a51 on a clean clone with an empty HOME, on an
8-core machine that gives its processor as AMD EPYC, started at 22:37 UTC on
2026-12-23. Every figure below comes from the schematic with estimated wire
loads. The drawn line passes its own sign-off (section 5) but is not yet in the
column's benches. The table gives each row of the specification with its limit.

| Row | Limit | tt | ff_cold | ss_hot | ss_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| lsb_ps (frame) | 140.4 to 171.6 | 154.12 | 152.74 | no lock | no lock | O | pending |
| lock_cycles (frame) | 400 | 188.6 | 62.5 | no lock | no lock | O | pending |
| dither_ps (frame) | 50 | 35.47 | 156.45 | no lock | no lock | O | pending |
| step_ps (frame) | 20 | 36.34 | 71.72 | 45.27 | 41.06 | O | pending |
| interval_error_lsb (frame, tt) | 2 | 0.518 | | | | O | met |
| interval_error_lsb (frame) | 2 | 0.518 | 0.727 | 6.535 | 4.433 | O | pending |
| dnl_lsb (shrink, worst of 8) | 0.6 | 0.20 | 0.15 | 0.32 | 0.33 | O | met |
| inl_lsb (shrink, worst of 8) | 1 | 0.43 | 0.59 | 0.48 | 0.52 | O | met |
| settle_ns (startup) | 500 | 0 | 77.5 | 252.5 | 47.5 | O | met |
| code_move_lsb (supply) | 1 | 1 | | | | O | met |
| column_uw (power) | 500 | 359.29 | | | | O | met |
| dnl stretch | 0.3 | 0.20 | 0.15 | 0.32 | 0.33 | O | printed, missed at ss_hot and ss_cold |

The frame also prints the line at the preset release (5.61 ns at tt, 4.94 ns at
ff_cold, 6.94 ns at ss_cold and beyond 10.6 ns at ss_hot) and the idle shift,
the change from the last probe before a conversion to the first reference after
it (18.3 ps at tt, 81.2 ps at ff_cold, 42.8 ps at ss_hot and 50.9 ps at ss_cold
against a budget of 15 ps). An up correction moves the loop node by +0.2595 mV
and a down correction by -0.2194 mV at tt (+0.3259 and -0.2993 mV at ff_cold).
The frame, shrink and supply figures are the same as in run J, the previous
clean-clone run, because none of their circuits or benches changed.

The power bench runs the 2 us frame as two windows side by side, both from the
lock voltage: the first microsecond with the conversion, and 500 ns of
calibration alone, which stands for the second microsecond because calibration
in lock is stationary (doc/failures.rst, note 23). The analog column takes
220.41 uW in the conversion window and 289.67 uW in the calibration window, and
tdc_control 127.0 and 81.5 uW from OpenSTA, with the activity that the
gate-level control dumped in each window. The frame's mean is 255.04 uW analog
and 104.25 uW logic, 359.29 uW in all, under the plan's 400 uW at typical.

The supply bench gave codes 3841, 3841 and 3840 at 1.08, 1.2 and 1.32 V, with
the stop 307, 255 and 221 ps after its clock edge and the line at 4.972, 4.957
and 4.926 ns, so the move of one code meets the row's limit of 1 LSB with no
margin. The start-up bench gives a vbias time constant of 0.64 ns at tt,
0.60 ns at ff_cold, 0.72 ns at ss_hot and 0.46 ns at ss_cold, inside the 1 ns
budget, and the settled loop node held for 1.3 us droops by the equivalent of
0.31 ps of line length at tt and at most 1.27 ps (ff_cold). The slow corners
still do not lock, because the replica preset sits 54 to 57 mV below the lock
voltage there (doc/failures.rst, notes 15, 19 and 20). The reasons for each
unmet row are in signoff/pending, and the design failures met on the way are in
doc/failures.rst. The crossings of the ranges that the corners leave out are in
doc/crossings.rst.

## 3. Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the project's benches. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in signoff/pending, which CI prints.

The test command builds the control and the layout, then runs pytest, the
control testbench and `signoff run` on each configuration in signoff/ side by
side (signoff/radarcolumn.toml for the column, signoff/shrink_line.toml for the
drawn line):

    make test

The main job, the frame bench at the typical corner with its figures printed:

    make frame CORNER=tt

Any other bench runs the same way (`make shrink`, `make startup`, `make supply`,
`make power`, and `make capture` for the end flip-flop's capture point, which
no row names). `make crossings` runs the block benches at the crossings of the
ranges (doc/crossings.rst), outside CI.

The table gives the length of each bench's runs in run O. The CPU and wall
minutes were read from `ps` every 15 s for each ngspice process. For its first
30 minutes run O shared the cores with one development run of the power bench
(two ngspice processes), so the wall minutes of that part are a little long.
signoff runs the corners and samples side by side on up to eight processes, and
the whole of .ci/run took 56 minutes (3366 s), inside the plan's 75 minutes.
The frame at ff_cold is the critical path. The machine's speed class was not
measured apart from these runs. Its frame at tt takes about 7 s of CPU a clock
cycle, close to the 6 to 10 s that the plan gives for the slower machine.

| Bench | Runs in CI | CPU minutes a run, run O | Wall minutes a run, run O |
|---|---|---|---|
| frame (350 cycles) | 4 corners | 41.1 at tt, 48.0 at ff_cold, 31.4 at ss_hot, 37.6 at ss_cold | 47.3, 54.1, 37.6, 43.8 |
| shrink | 4 corners, 8 samples | 2.2 to 3.9 a sample, 3.0 on average | 2.5 to 4.4 a sample |
| startup | 4 corners | 1.2 to 1.4 | 1.0 to 1.5 |
| supply | tt, three supplies side by side | 55.1 for the three | 19.9 |
| power | tt, lock search then two windows side by side | 1.9, then 14.7 and 19.1 | 2.3, then 19.6 |
| shrink_line (DRC, LVS, extraction, one row) | 4 corners | 0.9 to 1.2 for the row | under 3 in all |
| planted faults | startup at 4 corners, layout by LVS | 1.2 a corner | 1.3 |

Every bench keeps to the plan's CPU minutes except the slowest shrink samples,
which take up to 3.9 minutes against 3.5. The shrink bench does not yet measure
the latch thresholds and the capture point, which the plan books in those
3.5 minutes.

## 4. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the column top radarcolumn.sp |
| rtl/ | tdc_control.sv, its d_cosim wrapper and the Icarus build |
| tb/ | self-checking testbench of tdc_control |
| benches/ | ngspice decks, command benches and the SPAD pixel model |
| layout/ | the Magic script of shrink_line, its make rules and its picture's generator |
| measure/ | Python measurement code (DNL and INL, raw files, loop and code checks) |
| tests/ | pytest, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the copy of the locked limits, radarcolumn.toml, shrink_line.toml, crossings.toml and pending |
| doc/ | design_review.rst, failures.rst, crossings.rst and the layout picture |

Python packages come from PyPI (pytest and numpy, in requirements.txt). ngspice 45,
Icarus Verilog, Yosys, OpenSTA, Magic, KLayout, the IHP SG13G2 kit under
$PDK_ROOT and `signoff` are taken from the machine, and .ci/run stops if one of
the commands is missing.

## 5. Layout

shrink_line is drawn by layout/shrink_line.tcl from the kit's device generators
in Magic. A unit holds one stage and its tap latch, and 32 units sit in two rows
of 16 that run in opposite directions, with a dummy unit at each row end. Stage j
sits beside stage 33 - j, every tap wire has the same length through the fold,
and the 32 starving devices come from one generator cell in one orientation. The
block is about 331 um by 13.4 um. No GDS is committed, and `make layout` builds
it into build/layout/ with its extracted netlist (capacitance only).

![shrink_line layout](doc/shrink_line_layout.png)

signoff/shrink_line.toml holds DRC, LVS and one row on the line alone, its
open-loop lock voltage behind kit buffers, which must lie between 0.45 and 0.95 V.
In its own sign-off the extracted line locked at 0.599 V at tt, 0.548 V at
ff_cold, 0.913 V at ss_hot and 0.824 V at ss_cold, with no DRC error and a
matched LVS. The planted fault (tests/faults/layout_tap_wire.patch) leaves one
tap wire off and is caught by LVS.
