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

Run Q is `.ci/run` of commit 1abd08e on a clean clone with an empty HOME, on an
8-core machine that gives its processor as AMD EPYC, started at 23:55 UTC on
2026-12-23. Every figure below comes from the schematic with estimated wire
loads. The drawn line passes its own sign-off (section 5) but is not yet in the
column's benches. The table gives each row of the specification with its limit.

| Row | Limit | tt | ff_cold | ss_hot | ss_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| lsb_ps (frame) | 140.4 to 171.6 | 154.12 | 152.74 | no lock | no lock | Q | pending |
| lock_cycles (frame) | 400 | 188.6 | 62.5 | no lock | no lock | Q | pending |
| dither_ps (frame) | 50 | 35.47 | 156.45 | no lock | no lock | Q | pending |
| step_ps (frame) | 20 | 36.34 | 71.72 | 45.27 | 41.06 | Q | pending |
| interval_error_lsb (frame, tt) | 2 | 0.518 | | | | Q | met |
| interval_error_lsb (frame) | 2 | 0.518 | 0.727 | 6.535 | 4.433 | Q | pending |
| dnl_lsb (shrink, worst of 8) | 0.6 | 0.18 | 0.18 | 0.30 | 0.30 | Q | met |
| inl_lsb (shrink, worst of 8) | 1 | 0.47 | 0.60 | 0.52 | 0.62 | Q | met |
| settle_ns (startup) | 500 | 0 | 77.5 | 252.5 | 47.5 | Q | met |
| code_move_lsb (supply) | 1 | 1 | | | | Q | met |
| column_uw (power) | 500 | 359.29 | | | | Q | met |
| dnl stretch | 0.3 | 0.18 | 0.18 | 0.3033 | 0.2975 | Q | printed, missed at ss_hot |

The frame also prints the line at the preset release (5.61 ns at tt, 4.94 ns at
ff_cold, 6.94 ns at ss_cold and beyond 10.6 ns at ss_hot) and the idle shift,
the change from the last probe before a conversion to the first reference after
it (18.3 ps at tt, 81.2 ps at ff_cold, 42.8 ps at ss_hot and 50.9 ps at ss_cold
against a budget of 15 ps). An up correction moves the loop node by +0.2595 mV
and a down correction by -0.2194 mV at tt (+0.3259 and -0.2993 mV at ff_cold).
The frame and supply figures are the same as in runs J and O, the previous
clean-clone runs, because none of their circuits or benches changed.

The shrink bench now measures, in the same ngspice session and mismatch draw
as the tap widths, the capture point of the end flip-flop and the set
threshold of each latch, and counts both in the code widths of dnl_lsb and
inl_lsb. The capture point is found by bisecting the stop's lead on a clock
edge to 2 ps. The thresholds are estimates, taken on copies of the 32 latches,
each behind a drive stage of its own in the same draw, and not on the line's
own latches. The table gives the spread over the eight samples of each corner
in run Q, with s1 - |delta|, the highest capture point that leaves the
boundary code whole.

| Figure | tt | ff_cold | ss_hot | ss_cold |
|---|---|---|---|---|
| capture point (ps) | 41 to 63 | 27 to 39 | 83 to 127 | 89 to 135 |
| s1 - abs(delta) (ps) | 103.8 to 137.0 | 90.9 to 110.4 | 106.1 to 138.3 | 104.5 to 141.1 |
| latch threshold sigma (ps) | 5.39 to 6.67 | 3.59 to 4.63 | 8.27 to 10.10 | 8.24 to 10.32 |
| delta (ps) | -37.08 to -9.13 | -39.76 to -23.20 | -29.00 to 21.52 | -25.72 to 40.36 |

The capture point lies beyond s1 - |delta| in sample 5 at ss_hot and samples 1
and 6 at ss_cold, and the threshold spread is over its 8 ps budget at both slow
corners. Both stay in signoff/pending.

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

The table gives the length of each bench's runs in run Q. The CPU and wall
minutes were read from `ps` every 15 s for each ngspice process. Run Q shared
the cores with development runs of the shrink bench (up to four processes)
from its 27th to its 50th minute, and with the next clean-clone run from its
53rd minute, so its wall minutes are somewhat long. signoff runs the corners
and samples side by side on up to eight processes, and the whole of .ci/run
took 64 minutes (3839 s), inside the plan's 75 minutes. Run O, of the revision
before the shrink bench measured the capture point and the thresholds, took
56 minutes (3366 s). The frame at ff_cold is the critical path. The machine's
speed class was not measured apart from these runs. Its frame at tt takes
about 7 s of CPU a clock cycle, close to the 6 to 10 s that the plan gives for
the slower machine.

| Bench | Runs in CI | CPU minutes a run, run Q | Wall minutes a run, run Q |
|---|---|---|---|
| frame (350 cycles) | 4 corners | 40.5 at tt, 48.9 at ff_cold, 29.6 at ss_hot, 37.1 at ss_cold | 45.3, 56.3, 31.7, 41.2 |
| shrink | 4 corners, 8 samples | 2.8 to 5.2 a sample, 3.6 on average | 2.5 to 7.2 a sample |
| startup | 4 corners | 1.4 to 1.6 | 1.8 to 2.0 |
| supply | tt, three supplies side by side | 59.0 for the three | 25.9 |
| power | tt, lock search then two windows side by side | 2.1, then 15.7 and 19.8 | 2.6, then 24.3 |
| shrink_line (DRC, LVS, extraction, one row) | 4 corners | 0.9 to 1.2 for the row | under 3 in all |
| planted faults | startup at 4 corners, layout by LVS | 1.3 to 1.5 a corner | 2.3 |

Every bench keeps to the plan's CPU minutes except the shrink samples, which
take 3.6 minutes on average and up to 5.2 against 3.5.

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
