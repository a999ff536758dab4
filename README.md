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

Run R is `.ci/run` of commit c84910b on a clean clone with an empty HOME, on an
8-core machine that gives its processor as AMD EPYC, started at 00:48 UTC on
2026-12-24. Every figure below comes from the schematic with estimated wire
loads. The drawn line passes its own sign-off (section 5) but is not yet in the
column's benches. The table gives each row of the specification with its limit.

| Row | Limit | tt | ff_cold | ss_hot | ss_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| lsb_ps (frame) | 140.4 to 171.6 | 154.18 | 152.50 | no lock | no lock | R | pending |
| lock_cycles (frame) | 400 | 188.6 | 58.5 | no lock | no lock | R | pending |
| dither_ps (frame) | 50 | 37.90 | 126.33 | no lock | no lock | R | pending |
| step_ps (frame) | 20 | 23.57 | 118.01 | 78.87 | 48.34 | R | pending |
| interval_error_lsb (frame, tt) | 2 | 0.518 | | | | R | met |
| interval_error_lsb (frame) | 2 | 0.518 | 0.445 | 6.535 | 4.429 | R | pending |
| dnl_lsb (shrink, worst of 8) | 0.6 | 0.24 | 0.32 | 0.30 | 0.29 | R | met |
| inl_lsb (shrink, worst of 8) | 1 | 0.46 | 0.51 | 0.57 | 0.58 | R | met |
| settle_ns (startup) | 500 | 0 | 77.5 | 252.5 | 47.5 | R | met |
| code_move_lsb (supply) | 1 | 0 | | | | R | met |
| column_uw (power) | 500 | 371.15 | | | | R | met |
| dnl stretch | 0.3 | 0.238 | 0.320 | 0.299 | 0.291 | R | printed, missed at ff_cold |

The frame also prints the line at the preset release (5.60 ns at tt, 4.85 ns at
ff_cold, 6.93 ns at ss_cold and beyond 10.6 ns at ss_hot) and the idle shift,
the change from the last probe before a conversion to the first reference after
it (8.9 ps at tt, 147.2 ps at ff_cold, 35.3 ps at ss_hot and 10.3 ps at ss_cold
against a budget of 15 ps). An up correction moves the loop node by +0.2595 mV
and a down correction by -0.2193 mV at tt (+0.3264 and -0.2991 mV at ff_cold).
The frame's figures moved from run Q with the capture point's fix in
interval_gen, most at ff_cold, where they carry the integration error of
doc/failures.rst, note 22 (step 71.72 to 118.01 ps, dither 156.45 to 126.33 ps,
idle shift 81.2 to 147.2 ps).

The shrink bench measures, in the same ngspice session and mismatch draw as the
tap widths, the capture point of the end flip-flop and the set threshold of each
latch, and counts both in the code widths of dnl_lsb and inl_lsb. The capture
point is found by bisecting the stop's lead on a clock edge to 2 ps. The
thresholds are estimates, taken on copies of the 32 latches, each behind a drive
stage of its own in the same draw, and not on the line's own latches. The table
gives the spread over the eight samples of each corner in run R, with
s1 - |delta|, the highest capture point that leaves the boundary code whole.

| Figure | tt | ff_cold | ss_hot | ss_cold |
|---|---|---|---|---|
| capture point (ps) | 25 to 45 | 17 to 27 | 59 to 97 | 67 to 105 |
| s1 - abs(delta) (ps) | 88.8 to 127.3 | 74.6 to 122.8 | 98.1 to 153.6 | 109.1 to 170.2 |
| latch threshold sigma (ps) | 5.35 to 6.79 | 3.75 to 4.75 | 8.08 to 9.96 | 8.36 to 10.21 |
| delta (ps) | -51.28 to -23.39 | -57.38 to -19.58 | -45.56 to 11.40 | -39.51 to 31.12 |

The capture point lies between 0 and s1 - |delta| in every sample, 5.1 ps under
its bound in the closest one (ss_hot). In run Q, before the end clock carried
its extra load, it lay beyond the bound in one sample at ss_hot and two at
ss_cold (doc/failures.rst, note 26). delta spans more in run R than in run Q
(-57.38 to +31.12 ps against -39.76 to +40.36 ps), and whether the two devices
added to interval_gen changed each sample's mismatch draw was not checked. The
threshold spread is over its 8 ps budget at both slow
corners, and delta over its 23 ps budget at every corner. Both stay in
signoff/pending.

The power bench runs the 2 us frame as two windows side by side, both from the
lock voltage: the first microsecond with the conversion, and 500 ns of
calibration alone, which stands for the second microsecond because calibration
in lock is stationary (doc/failures.rst, note 23). The analog column takes
222.40 uW in the conversion window and 309.50 uW in the calibration window, and
tdc_control 127.0 and 83.4 uW from OpenSTA, with the activity that the
gate-level control dumped in each window. The frame's mean is 265.95 uW analog
and 105.20 uW logic, 371.15 uW in all, under the plan's 400 uW at typical.

The supply bench gave code 3841 at 1.08, 1.2 and 1.32 V, with the stop 307, 255
and 221 ps after its clock edge and the line at 4.995, 4.951 and 4.956 ns, so
the code does not move. In runs O and Q it moved by one at 1.32 V. The start-up
bench gives a vbias time constant of 0.64 ns at tt, 0.60 ns at ff_cold, 0.72 ns
at ss_hot and 0.46 ns at ss_cold, inside the 1 ns budget, and the settled loop
node held for 1.3 us droops by the equivalent of 0.31 ps of line length at tt
and at most 1.27 ps (ff_cold). The slow corners still do not lock, because the
replica preset sits 54 to 57 mV below the lock voltage there (doc/failures.rst,
notes 15, 19 and 20). The reasons for each unmet row are in signoff/pending, and
the design failures met on the way are in doc/failures.rst. The crossings of the
ranges that the corners leave out are in doc/crossings.rst.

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

The table gives the length of each bench's runs in run S, `.ci/run` of commit
60bea21 on a clean clone with an empty HOME, which ran alone on the machine
from 02:00 UTC on 2026-12-24 and gave the same figures as run R in its report
(60bea21 changes only how the shrink bench checks its searches). The CPU and
wall minutes were read from `ps` every 15 s for each ngspice process. signoff
runs the corners and samples side by side on up to eight processes, and the
whole of .ci/run took 63 minutes (3802 s), inside the plan's 75 minutes. Run R
took 68 minutes while it shared the cores, run Q 64 minutes and run O, before
the shrink bench measured the capture point and the thresholds, 56 minutes.
The frame at ff_cold is the critical path. The machine's speed class was not
measured apart from these runs. Its frame at tt takes about 7.6 s of CPU a
clock cycle, close to the 6 to 10 s that the plan gives for the slower machine.

| Bench | Runs in CI | CPU minutes a run, run S | Wall minutes a run, run S |
|---|---|---|---|
| frame (350 cycles) | 4 corners | 44.5 at tt, 52.3 at ff_cold, 34.1 at ss_hot, 40.4 at ss_cold | 45.6, 53.7, 35.0, 41.6 |
| shrink | 4 corners, 8 samples | 2.9 to 5.3 a sample, 4.2 on average | 2.8 to 5.4 a sample |
| startup | 4 corners | 1.1 to 1.6 | 1.0 to 1.8 |
| supply | tt, three supplies side by side | 58.9 for the three | 20.7 |
| power | tt, lock search then two windows side by side | 1.9, then 14.5 and 22.2 | 2.0, then 22.2 |
| shrink_line (DRC, LVS, extraction, one row) | 4 corners | 1.0 to 1.2 for the row | under 3 in all |
| planted faults | startup at 4 corners, layout by LVS | 1.6 a corner | 1.9 |

Every bench keeps to the plan's CPU minutes except the shrink samples, which
take 4.2 minutes on average and up to 5.3 against 3.5.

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
