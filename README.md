# radarcolumn

radarcolumn is a time-to-digital converter (TDC): one column of a direct
time-of-flight lidar image sensor on IHP SG13G2. It turns the time from a laser
edge to the first stop from its SPAD pixel into a 13-bit code with a 156.25 ps
LSB over 1.28 us, from a 1.2 V core supply in sg13_lv devices. An 8-bit coarse
counter with a carry counts whole periods of the 200 MHz clock. A
pulse-shrinking delay line of 32 static CMOS stages interpolates the stop's
fraction of the last period in 5 fine bits, and a delay-locked loop holds the
line's total shrink to one clock period with no trim. The datasheet is
doc/datasheet.rst.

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

A real-number SystemVerilog model in model/ stands for the line and the loop
where a transistor run would be too long for CI. Its bench takes every parameter
from block runs at the same corner (the stage's shrink and rise delay at five
starving-gate voltages, the latch thresholds and their mismatch, the offset and
capture point of the interval generator, the pump steps and the follower's gain
and time constant) and gives code-density DNL and INL, full-range linearity over
all 8192 codes, 1024-shot averaging and a yield over 128 mismatch seeds. The agree
bench holds the model against the transistor line at a fixed starving-gate
voltage. tdc_control has a self-checking testbench around the model's line, and
goes through the kit's stock OpenROAD flow by one script in flow/.

## 2. Results

Run T is `.ci/run` of commit 59aed63 on a clean clone with an empty HOME, on an
8-core machine that gives its processor as AMD EPYC, started at 09:12 UTC on
2026-12-24 with nothing else running. The transistor figures come from the
schematic with estimated wire loads. The drawn line passes its own sign-off
(section 5) but is not yet in the column's benches. The model's figures come
from the real-number model with parameters from block runs at the same corner,
and the logic figures from the RTL in Icarus and the routed control. The table
gives each row of the specification with its limit. Every figure that run T
shares with run R, the last clean-clone run before the model, the logic bench
and the flow joined, is the same to the printed digit.

| Row | Limit | tt | ff_cold | ss_hot | ss_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| lsb_ps (frame) | 140.4 to 171.6 | 154.18 | 152.50 | no lock | no lock | schematic | pending |
| lock_cycles (acquire) | 400 | | | | | no bench yet | pending |
| dither_ps (frame) | 50 | 37.90 | 126.33 | no lock | no lock | schematic | pending |
| step_ps (steps) | 20 | | | | | no bench yet | pending |
| interval_error_lsb (frame, tt) | 2 | 0.518 | | | | schematic | met |
| interval_error_lsb (frame) | 2 | 0.518 | 0.445 | withheld | 4.429 | schematic | pending |
| dnl_lsb (shrink, worst of 8) | 0.6 | 0.24 | 0.32 | 0.30 | 0.29 | schematic | met on the schematic, fails at ss_cold on the drawn line in a mismatch sample and with nominal devices |
| inl_lsb (shrink, worst of 8) | 1 | 0.46 | 0.51 | 0.57 | 0.58 | schematic | met on the schematic, and on the drawn line DNL fails at ss_cold in a mismatch sample and with nominal devices |
| settle_ns (startup): bias settled after the ramp, vbias within 1% of its final value, 1 us and 20 us ramps (ns) | 500 | 0 | 77.5 | 252.5 | 47.5 | schematic | met |
| code_move_lsb (supply) | 1 | 0 | | | | schematic | met |
| column_uw (power) | 500 | 371.15 | | | | schematic and gate netlist | met |
| shrink_error_pct (agree) | 5 | 0.191 | 0.244 | 0.343 | 0.395 | model against schematic | met |
| failures (logic) | 0 | 0 | | | | RTL and line model | met |
| reset_unknowns (logic) | 0 | 0 | | | | RTL, Icarus | met |
| setup_slack_ns (flow) | at least 0 | 0.0505 | | | | routed control | met |
| hold_slack_ns (flow) | at least 0 | 0.1191 | | | | routed control | met |
| violations (flow) | 0 | 0 | | | | routed control | met |
| dnl stretch (shrink) | 0.3 | 0.238 | 0.320 | 0.299 | 0.291 | schematic | printed, missed at ff_cold |
| inl_avg_lsb stretch (model) | 0.1 | 0.0968 | 0.0893 | 0.0906 | 0.0901 | model | printed, met |

The lock row now reads the acquire bench and the step row the steps bench,
which start from power-up and from known loop-node voltages with a tighter
integration setting. Neither bench is built, so both rows fail for want of a
figure and stay in signoff/pending. The frame still prints its own lock and step
figures: lock at cycle 188.6 at tt and 58.5 at ff_cold and none at the slow
corners, and a largest step of 23.57 ps at tt, 118.01 ps at ff_cold, 78.87 ps at
ss_hot and 48.34 ps at ss_cold. At ss_hot the frame withholds the interval error,
because the stop of its second conversion landed 115 ps from its clock edge
against the 100 ps that the frame allows. Its first conversion read 6.535 LSB
off, with the loop unlocked.

The frame also prints the line at the preset release (5.60 ns at tt, 4.85 ns at
ff_cold, 6.93 ns at ss_cold and beyond 10.6 ns at ss_hot) and the idle shift,
the change from the last probe before a conversion to the first reference after
it (8.9 ps at tt, 147.2 ps at ff_cold, 35.3 ps at ss_hot and 10.3 ps at ss_cold
against a budget of 15 ps). An up correction moves the loop node by +0.2595 mV
and a down correction by -0.2193 mV at tt (+0.3264 and -0.2991 mV at ff_cold).
At ff_cold the frame's figures carry the integration error of
doc/failures.rst, note 22.

The shrink bench measures, in the same ngspice session and mismatch draw as the
tap widths, the capture point of the end flip-flop and the set threshold of each
latch, and counts both in the code widths of dnl_lsb and inl_lsb. The capture
point is found by bisecting the stop's lead on a clock edge to 2 ps. The
thresholds are estimates, taken on copies of the 32 latches, each behind a drive
stage of its own in the same draw, and not on the line's own latches. The table
gives the spread over the eight samples of each corner in run T, with
s1 - |delta|, the highest capture point that leaves the boundary code whole.

| Figure | tt | ff_cold | ss_hot | ss_cold |
|---|---|---|---|---|
| capture point (ps) | 25 to 45 | 17 to 27 | 59 to 97 | 67 to 105 |
| s1 - abs(delta) (ps) | 88.8 to 127.3 | 74.6 to 122.8 | 98.1 to 153.6 | 109.1 to 170.2 |
| latch threshold sigma (ps) | 5.35 to 6.79 | 3.75 to 4.75 | 8.08 to 9.96 | 8.36 to 10.21 |
| delta (ps) | -51.28 to -23.39 | -57.38 to -19.58 | -45.56 to 11.40 | -39.51 to 31.12 |

The capture point lies between 0 and s1 - |delta| in every sample, 5.1 ps under
its bound in the closest one (ss_hot). The threshold spread is over its 8 ps
budget at both slow corners, and delta over its 23 ps budget at every corner.
Both stay in signoff/pending.

The power bench runs the 2 us frame as two windows side by side, both from the
lock voltage: the first microsecond with the conversion, and 500 ns of
calibration alone, which stands for the second microsecond because calibration
in lock is stationary (doc/failures.rst, note 23). The analog column takes
222.40 uW in the conversion window and 309.50 uW in the calibration window, and
tdc_control 127.0 and 83.4 uW from OpenSTA, with the activity that the
gate-level control dumped in each window. The frame's mean is 265.95 uW analog
and 105.20 uW logic, 371.15 uW in all.

The supply bench gave code 3841 at 1.08, 1.2 and 1.32 V, with the stop 307, 255
and 221 ps after its clock edge and the line at 4.995, 4.951 and 4.956 ns, so
the code does not move. The slow corners still do not lock, because the replica
preset sits 54 to 57 mV below the lock voltage there (doc/failures.rst, notes
15, 19 and 20). With the drawn line the slow corners cannot lock from any
loop-node voltage, because latch 32 is set after the clock edge that samples it
(datasheet, section 6.1, and design failures, note 32).

The model bench gives, beside the averaged INL, the model's own code-density DNL
and INL of the fine codes (at most 0.29 and 0.35 LSB over the corners), its
full-range INL over all 8192 codes (0.31 LSB at tt, at most 0.50 at ss_cold),
and a yield of 128 of 128 mismatch seeds inside both rows at every corner. The
averaged INL is taken with a photon spread of 425 ps rms (a 1 ns FWHM laser
pulse), and every target draws the same 1024 photon offsets, so that the noise
of each mean (0.085 LSB rms, printed beside the figure) does not stand in the
INL. With fresh offsets for every target the figure was about 0.28 LSB at every
corner. The agree bench compares the model with the transistor line at 0.6 V on
the starving gates, where the line shrinks 102.8 ps a stage at tt. The reasons
for each unmet row are in signoff/pending, the design failures met on the way
in doc/failures.rst, and the crossings of the ranges in doc/crossings.rst.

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

The main job, the frame bench at the typical corner with its figures printed,
takes about 50 minutes on one core:

    make frame CORNER=tt

Any other bench runs the same way (`make shrink`, `make startup`, `make supply`,
`make power`, `make agree`, `make model`, `make logic`, and `make capture` for
the end flip-flop's capture point, which no row names). A bench run by make
exits non-zero while any of its rows misses, after printing every figure, so
`make frame` ends with make's error while the dither row is open. `make flow`
runs the control through the OpenROAD flow, `make crossings` runs the block
benches at the crossings of the ranges (doc/crossings.rst), outside CI, and
`make plots RUN=T` draws the datasheet's plots from a sign-off run's folders.

Four planted faults sit in tests/faults/ as patches that sign-off applies to a
copy, and each was caught in run T. The table lists them.

| Fault | Slip | Caught by, run T |
|---|---|---|
| bias_startup.patch | the gate of bias_ref's start-up device tied to vss | startup row, 1140.1 ns at ss_cold |
| line_tap_wire.patch | every tap wire of the line given the 10 fF of a q wire | agree row, 28.6 to 36.1% at every corner |
| encoder_latch_32.patch | the encoder's ones count stops at latch 31 | logic_bench row, 3 failures |
| layout_tap_wire.patch | one tap wire left off in the layout script | LVS of shrink_line |

The table gives the CPU minutes of each bench in run T, read from `ps` every
15 s for each simulator process, so processes shorter than 15 s are missed
(484.6 of the 499 CPU minutes that /usr/bin/time counted for the whole run).
signoff runs the corners and samples side by side on up to eight processes, and
the whole of .ci/run took 74 minutes (4445 s) and 499 CPU minutes, inside the
85 minutes and 650 CPU minutes of the budget. The frame at ff_cold is the
critical path. The machine's frame costs 8.5 s of CPU a clock cycle at tt and
10.1 s at ff_cold, at or above the 7.6 and 9 s of the slower machine class, so
it is taken to be the slower machine.

| Bench | Runs in CI | CPU minutes, run T | Wall minutes, run T |
|---|---|---|---|
| frame (350 cycles) | 4 corners | 49.6 at tt, 59.2 at ff_cold, 38.1 at ss_hot, 45.2 at ss_cold | 51.8, 61.3, 38.8, 47.0 |
| shrink | 4 corners, 8 samples | 3.4 to 6.8 a sample, 4.9 on average | 9.2 to 14.5 a corner |
| startup | 4 corners | 1.8 to 1.9 | 1.8 to 2.0 |
| supply | tt, three supplies side by side | 64.5 for the three | 24.0 |
| power | tt, lock search then two windows side by side | 41.9 | 27.3 |
| agree | 4 corners | 0.4 to 0.8 | 0.5 to 1.0 |
| model | 4 corners | 0.7 to 1.1 | 1.2 to 1.5 |
| logic | once | under 0.1 | under 0.1 |
| flow | once, two cores | 1.8 | 2.8 |
| shrink_line (DRC, LVS, extraction, one row) | 4 corners | 0.9 to 1.2 for the row | under 3 in all |
| planted faults | startup and agree at 4 corners, logic once, layout by LVS | 1.9 to 2.0 a startup corner, 0.5 to 1.0 an agree corner | 4.2 for the group |

Run U, `.ci/run` of commit 0efb032 (README, doc, a plots target and matplotlib after 59aed63) on a clean clone with an empty HOME, started at 10:44 UTC on 2026-12-24, was green in 74 minutes (4427 s) and 506 CPU minutes, with the same verdicts as run T. Its per-bench times were not read into this table.

Run AA, `.ci/run` of commit 1c9f8e0 on a clean clone with an empty HOME, started
at 19:18 UTC on 2026-12-25 on an 8-core machine that gives its processor as AMD
EPYC, with nothing else running but a `ps` sampler from its 67th minute, was
green in 112 minutes (6702 s) and 765 CPU minutes. Every row figure and verdict
was the same as in run T, and every planted fault was caught. That machine is
1.5 to 1.7 times slower than run T's. Its frame took 74.0 CPU minutes at tt,
89.4 at ff_cold and 70.0 at ss_cold, which is 12.7 and 15.3 s of CPU a clock
cycle at tt and ff_cold, and a shrink sample took 8.3 wall minutes on average
and up to 11.2. The run ended 8 minutes inside CI's limit of 7200 s. It is over
the 85 minutes and 650 CPU minutes of the budget, which are booked for a machine
class whose frame costs 7.6 and 9 s a cycle, so signoff/pending lists CI's time
(ci_time).

Run AB, `.ci/run` of commit b15c8cd (documents after 1c9f8e0) on a clean clone
of main with an empty HOME on the same machine, started at 21:14 UTC, was green
in 109 minutes (6534 s) and 746 CPU minutes (user time from /usr/bin/time),
with the same figures and verdicts as run AA. The table gives each bench's CPU
minutes on that machine. Run AA was sampled per bench only from its 67th
minute and run AB not at all, so the shrink samples and the drawn line's sign-off come from the first
half hour of run AC, a third clean-clone run of b15c8cd whose processes were
read from `ps` every 5 s and which was stopped before it ended. A process
shorter than the sampling interval is missed, and a figure marked wall is read
from the times of a run's files.

| Bench | Runs in CI | CPU minutes on this machine | Run |
|---|---|---|---|
| frame (350 cycles) | 4 corners | 74.0 at tt, 89.4 at ff_cold, 70.0 at ss_cold, about 60 wall at ss_hot | AA |
| shrink | 4 corners, 8 samples | 5.8 to 8.4 a sample, 7.0 on average, over the 14 tt and ss_hot samples that ended | AC |
| startup | 4 corners | 2.8 to 3.2, about 3 wall at tt | AA |
| supply | tt, three supplies side by side | 93.0 for the three, lock searches included | AA |
| power | tt, lock search then two windows side by side | 59.6 | AA |
| agree | 4 corners | 1.0 to 1.7 | AA |
| model | 4 corners | 2.1 to 2.5 | AA |
| flow | once | about 3 | AA |
| logic | once | not sampled | |
| shrink_line row | 4 corners | 1.8 to 2.3 | AC |
| planted faults | startup and agree at 4 corners, logic once, layout by LVS | 2.4 to 2.7 a startup corner, 0.7 to 1.4 an agree corner | AA |

In run T every bench kept to its CPU minutes in the plan except the shrink samples, which
took 4.9 minutes on average and up to 6.8 against 3.5.

## 4. Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and the column top radarcolumn.sp |
| rtl/ | tdc_control.sv, its d_cosim wrapper and the Icarus build |
| tb/ | self-checking testbench of tdc_control |
| model/ | the real-number SystemVerilog model of the line and loop, and its benches' tops |
| flow/ | the OpenROAD flow settings, SDC and script for tdc_control |
| benches/ | ngspice decks, command benches and the SPAD pixel model |
| layout/ | the Magic script of shrink_line, its make rules and its picture's generator |
| measure/ | Python measurement code (DNL and INL, raw files, loop and code checks) |
| tests/ | pytest, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the copy of the locked limits, radarcolumn.toml, shrink_line.toml, crossings.toml and pending |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst, the plots and their generator plots.py |

Python packages come from PyPI (pytest, numpy and, for doc/plots.py alone,
matplotlib, in requirements.txt). ngspice 45, Icarus Verilog, Yosys, OpenSTA,
OpenROAD with the stock flow under $FLOW_HOME, Magic, KLayout, the IHP SG13G2
kit under $PDK_ROOT and `signoff` are taken from the machine, and .ci/run stops
if one of them is missing.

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
