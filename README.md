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

All figures below come from the schematic, with estimated wire loads, since
shrink_line is not drawn yet. Run C is `.ci/run` on a clean clone of commit 001c204
with an empty HOME on 2026-12-21, which ended in SIGNOFF OPEN. Run A is an earlier
`signoff run signoff/radarcolumn.toml` on a clean clone of commit 768be22, with the
same circuits, and gave the same figures. Run E is `.ci/run` on a clean clone of
commit b746605, in a folder whose path holds capitals, with an empty HOME on
2026-12-22. Its shrink, startup and supply figures and its frame figures at tt are
those of run C, and its frames at ss_hot and ss_cold again found no lock. Run E had
not finished its frame at ff_cold, its power bench or its planted fault when this
page was written. A figure given for one corner comes from that
corner's run. The table gives each row of the specification with its limit.

| Row | Limit | tt | ff_cold | ss_hot | ss_cold | Run | Status |
|---|---|---|---|---|---|---|---|
| lsb_ps (frame) | 140.4 to 171.6 | 153.6 | 152.5 | no lock | no lock | C | pending |
| lock_cycles (frame) | 400 | 166.6 | 322.5 | no lock | no lock | C | pending |
| dither_ps (frame) | 50 | 37.6 | 56.8 | no lock | no lock | C | pending |
| step_ps (frame) | 20 | 117.8 | 77.4 | no lock | no lock | C | pending |
| interval_error_lsb (frame, tt) | 2 | 0.66 | | | | C | met |
| interval_error_lsb (frame) | 2 | 0.66 | 0.45 | no lock | no lock | C | pending |
| dnl_lsb (shrink, worst of 8) | 0.6 | 0.21 | 0.15 | 0.32 | 0.33 | C | met |
| inl_lsb (shrink, worst of 8) | 1 | 0.43 | 0.59 | 0.48 | 0.52 | C | met |
| settle_ns (startup) | 500 | 24.5 | 101.5 | 342.5 | 153.5 | C | met |
| code_move_lsb (supply) | 1 | 0 | | | | C | met |
| column_uw (power) | 500 | 527.2 | | | | C | pending |
| dnl stretch | 0.3 | 0.21 | 0.15 | 0.32 | 0.33 | C | printed, missed at ss_hot and ss_cold |

The frame also prints the line
length at the preset (4.51 ns at tt, 3.78 ns at ff_cold) and the shift at the preset
release, which sets step_ps at tt. The supply bench printed codes of 3842 at 1.08,
1.2 and 1.32 V, with the stop 306, 255 and 220 ps after its clock edge and the line at
5.12, 5.12 and 5.10 ns. The power figure splits into 198.2 uW for the analog column
and 329.0 uW for tdc_control from OpenSTA, with the activity that the gate-level
control dumped in the same run. The start-up bench prints a vbias time constant of
1.22 ns at tt, 1.12 ns at ff_cold, 1.44 ns at ss_hot and 0.91 ns at ss_cold, against a
budget of 1 ns. The planted start-up fault (tests/faults/bias_startup.patch) failed the startup row
in run C. Run on a patched copy with `signoff sim`, it took settle_ns to 630 ns at tt,
1.0 us at ss_hot, 397 ns at ff_cold and 2.2 us at ss_cold. The reasons for each unmet row are
in signoff/pending, and the design failures met on the way are in doc/failures.rst.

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

The table lists the wall time of one run of each bench in run C and in run E, both
on 8 cores with one ngspice process a run. signoff runs the corners and samples in
parallel, so a whole `make test` takes about as long as the slowest frame run. The
machine of run E was three to four times slower than that of run C. Run C took about
30 minutes, of which the specification check took 1671 s. The frame is the bench to
shorten, because it sets that time. The time-outs in signoff/radarcolumn.toml
(240 minutes for the frame, 180 for supply, 120 for power and 90 for shrink) leave
room for a slower machine with two cores.

| Bench | Runs in CI | Minutes a run, run C | Minutes a run, run E |
|---|---|---|---|
| frame | 4 corners | 18 to 25 | 117 at ss_hot, 134 at tt |
| shrink | 4 corners, 8 samples | 1 to 2 | 5.4 to 10.4 |
| startup | 4 corners | under 1 | 2.9 to 3.7 |
| supply | tt, three supplies in parallel | 6 | 37.7 |
| power | tt | 14 | over 65 |
| planted fault (startup) | 4 corners | under 1 | not reached |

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
