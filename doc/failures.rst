.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met and their fixes
.. ----------------------------------------------------------------------------

===================================
radarcolumn design failures
===================================

Each note gives what failed, its cause and its fix, in the order in which the
failures were met. Figures name the bench and corner that showed them, and come
from the schematic unless a note names the drawn line.

1. No lock point at ss_hot
==========================

With the starving device at W = 0.4 um and L = 2.5 um, the shrink bench found no
lock point at ss_hot. The reference still vanished at vbias = 1.10 V, above the
1.08 V supply, where each stage shrank by 208 ps. The stack of the input switch and
the long starving device sets a floor under the shrink at the slow corner, which lies
above 156 ps at that size. The starving device was widened to 0.9 um and the input
switch to 0.4 um. The shrink bench then locked at 0.509 V (ff_cold), 0.536 V (tt) and
0.624 V (ss_hot), so the follower and the pump work over a narrow range of the loop
node.

2. Preset replica off after the stage change
============================================

The replica of the starving device in loop_filter still had the old width, so the
preset put the line far from lock. A first replica at the new width gave 0.66 V at
ss_hot against a lock point of 0.82 V with an intermediate stage size, because the
stage's series switch was not in the replica. The replica now holds the input switch,
held on, above three starving devices, and its current was set so that vbias at the
preset sits near the lock point at tt. Its tracking at the other corners is printed
by the startup and frame benches.

3. Pulse start delayed by the pulse gate
========================================

With pulse = start AND NOT end, the reference carried about 310 ps of offset and
delta was above +100 ps, against the 23 ps budget. The rising edge now comes from a
launch flip-flop clocked through a replica of the enable gate, and the offset is two
replicas of the tap buffer and latch set path, which put delta at tt within the
budget in the shrink bench at that time. It has moved since. In run E delta spans
-37.7 to -9.1 ps over the eight samples at tt and -39.8 to +40.4 ps over all corners,
so it is not within the budget, although the DNL rows are met.

4. Latch threshold raised by the output wire
============================================

With q taken straight from the NAND latch, the 10 fF wire to the encoder slowed the
latch, and the set threshold at tap 32 reached about 210 ps. q is now driven by an
inverter from the latch's other node.

5. Last stage shrinks less than the rest
========================================

Tap 32 drove only its latch, so the last stage saw a lighter load and shrank by 128 to
143 ps against about 156 ps elsewhere. This was the largest DNL term. A dummy stage
now loads tap 32, as every other tap is loaded.

6. Frame run too slow for CI
============================

The first frame run took 4.3 CPU minutes for 400 ns of the column. Two causes were
found. A transient step of 5 ps made ngspice take 5 ps as its largest step, and the
d_cosim bridges made XSPICE cut trtol to 1 for the whole circuit. The frame now runs
with a largest step of 200 ps and with trtol restored to 7 by set xtrtol. Against the
slow run, the reference widths moved by less than 1 ps, and the run took half the CPU
time.

7. Charge-pump step three times the budget
==========================================

With the pump at 0.29 uA the frame bench at tt showed corrections of about 36 ps of
line length against the 11 to 13 ps budget, and a dither of 67 ps. The wider starving
device runs at a lower overdrive, where the line moves about 50 ps per mV of vbias.
Both pump currents were cut to about 0.1 uA by longer mirror devices (source
L = 7.5 um, sink L = 11 um). The next frame run at tt gave acquisition steps of about
8 to 15 ps, with a few near 21 ps, and a dither of 31 ps. ff_cold still dithers by
57 ps, with corrections of up to 33 ps there.

8. Line length rings when the line starts switching
===================================================

The first reference after the preset release, and the first after a conversion, see
vbias as it sits with the line idle. Once the line switches, the starving devices'
gate-drain charge moves vbias by a few mV, and the first three references at tt
differ by 100, 47 and 30 ps. The step row counts these changes, so it is not met. A
stiffer vbias (more follower current or the permitted 0.3 pF of decoupling) is the
next attempt.

9. Preset far from lock at the slow corners
===========================================

The replica preset sits 15 mV above the lock voltage at tt and 7 mV above at ff_cold,
but about 40 mV below it at ss_hot and ss_cold, where the bias current falls short of
the lock current. The line at the preset was 6.4 ns at ss_cold, and at ss_hot the
reference died before tap 24. The replica current does not yet track the current the
stage needs at the slow corners.

10. Column power over the limit
===============================

The power bench at tt gave 198 uW for the analog column and 329 uW for tdc_control,
527 uW in all against 500 uW. OpenSTA, with the activity of the gate-level control in
the same run, puts 11 to 17 uW on each of the 20 flip-flops that run on the free
clock, about twice the 7 uW that the plan assumed. The counter and the output
register, which are clock-gated, take under 0.1 uW each.

11. Sign-off failed on the CI machine
=====================================

The CI run of commit 7587497 ended in SIGNOFF FAIL after 6529 s, with its spec group
failed, while the same circuits gave SIGNOFF OPEN in run C. The part of the CI log
that was kept does not name the row. Two causes were found afterwards, and either
fails a row that is met and not pending.

The first is time. On the machine of the next session the benches ran three to four
times slower than in run C. One shrink sample took 7 to 9 minutes, the supply bench
about 36 minutes, and every frame run had passed 90 minutes of processor time when it
was stopped. The old time-outs were 90 minutes for the frame and 60 for supply, and a
time-out fails every row of its bench, function_tt and supply among them. The
time-outs are now 240 minutes for the frame, 180 for supply, 120 for power and 90 for
shrink, and the supply run ends eight cycles after its stop instead of thirty.

The second is the path of the clone. ngspice lower-cases the text of a .model line,
so the d_cosim model of the supply and power benches named the compiled control
by a path that did not exist when the clone's path held capitals (run D, in
/tmp/ciD). Icarus printed that it could not open the file, ngspice went on, valid never
rose, and the supply bench failed with no valid code. The benches now
link the compiled control into their run folder under a lower-case name, as signoff
does for the frame deck, and a run whose log holds that message fails.

12. The whole CI run over two hours
===================================

The CI run of commit 69d5158 did not finish within the 7200 s that CI allows. Run E
of the same circuits took 9218 s for the spec group alone, and its frame ran 114 to
148 minutes a corner, so the frame by itself was longer than CI's limit.

Profiles of the frame at tt over its first 700 ns (1024 PSP devices, 5.4 ms a Newton
iteration, about 5.7 iterations a time point) showed where the time goes: about 323
time points a clock cycle while the line calibrates, 178 a cycle while the coarse
counter runs, and 20 s of gmin stepping that fails before every operating point of
the shrink bench, 13 of them a sample.

Three attempts were measured on that window:

- reltol 1e-3 or 5e-4 (gear or trap) ran 1.6 to 2.8 times faster, but the line
  length from reference to reference carried 60 to 250 ps rms of timing noise, so
  the dither and step figures would be noise;
- device bypass and a wider tmax changed nothing measurable;
- reltol 2e-4 with gear gave the series of reltol 1e-4 (9 ps rms of second
  differences against 10 ps, final line length within 7 ps) in 73% of the time.

The fixes: reltol 2e-4 in the configuration's options, gminsteps=0 in the shrink
deck (source stepping finds the same operating point to six digits in 1.5 s), and a
shorter frame. The preset replica's source is 49 units instead of 52, which moves the
preset line at tt from 4.51 to 4.71 ns and at ff_cold from 3.78 to 4.12 ns (runs of
the first 600 ns at tt and 700 ns at ff_cold). From the corrections seen there, the
loop should lock near cycle 95 at tt and near 245 at ff_cold instead of 167 and 322.
Run F, the whole CI run of commit fa322e4, locked at cycle 96.6 at tt and 232.5 at
ff_cold and took 6423 s for its spec group.
The frame then raises conv at cycle 370 instead of 500 and runs five slots between
the conversions instead of ten. The slow corners still do not lock (note 9).

The tolerance was compared with reltol 1e-4 at tt only, over the frame's first 700
ns, and at ff_cold over the first 700 ns of acquisition (7.5 against 9.7 ps rms of
second differences). After lock at ff_cold, run F's dither was 137.3 ps, a limit
cycle of about seven slots with jumps of 30 to 70 ps, where run E gave 56.8 ps at
reltol 1e-4 with the old preset. Whether the tolerance or the preset causes the
rise has not been separated yet, and dither is listed in signoff/pending with both
figures.

13. Bias kicked by the preset release
=====================================

A block run at tt (bias_ref, charge_pump with up and dn low, loop_filter,
vbias_buffer, interval_gen and shrink_line, references every 10 ns with idles of
50 ns and 300 ns between bursts, a deck outside the project's benches) showed
two disturbances at the release. The loop node fell by 0.75 mV when the preset
switch opened, about 37 ps of line length. nbias jumped by 20 mV and rang for
hundreds of nanoseconds, because the two nbias mirrors of the replica were
switched at their sources and their gate charge moved onto nbias when they
turned off. The first references after the release differed by 66, 53 and 15 ps.

A first fix steered both mirrors into vdd after the release instead of
switching them, with the switch on the loop node cut to 0.3 um and a half-size
dummy on the inverted preset. The loop node then stepped by 0.095 mV at the
release, but nbias still jumped by 10 mV, because the follower replica's sink
left triode when it was steered away from the replica's output near 0.12 V.
The replica now runs at all times and preset only closes the switches onto the
loop node. In the same run, nbias and pbias then held within 0.1 mV through
the release, and the first references after it were within 9 ps of each other,
which is the scatter between references in that run. The replica costs about
22 uA more at tt. The source of the replica went from 49 to 51 units and back
to 49 while the steered versions were tried, and 49 units sit closest to lock
at tt and ff_cold.

14. Idle shift of about 20 ps
=============================

In the same block run, the first reference after an idle of 50 ns or 300 ns was
about 20 ps shorter than the references before the idle, with the loop node
held by the loop capacitor alone and the pump idle. vbias sits 0.7 to 0.8 mV
lower while references run every 10 ns than after an idle. After each reference
vbias recovers most of its dip within 5 ns, and a tail of about 0.45 mV decays
with a time constant near 25 ns, which adds up over references 10 ns apart. The
node that carries the tail has not been found. The loop node, pbias and nbias
move by less than the tail in that window. Note 16 gives the cause and the fix.

15. Preset far from lock at the slow corners, measured
======================================================

The lock voltage of the loop node, by bisection on the line with the follower
and bias in transistors (the shrink deck's lock search), against the preset
level of the start-up bench, both from the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock (V)
     - Preset, old filter (V)
     - Preset, steered filter, 49 units (V)
   * - tt
     - 0.1228
     - 0.1258
     - 0.1175
   * - ff_cold
     - 0.1233
     -
     - 0.1119
   * - ss_hot
     - 0.1937
     - 0.1364
     -
   * - ss_cold
     - 0.1216
     - 0.0679
     - 0.0610

The lock voltage is close to 0.12 V at three corners and 0.19 V at ss_hot, while
the preset falls 54 to 57 mV short at both slow corners. At ss_cold the follower
replica's sink has about 60 mV across it and leaves saturation, so the replica
carries less than the follower at lock. The loop node at lock lies below the
0.3 V that the pump and the replica need at every corner. The stage is to be
resized for more overdrive, so that the loop node locks between 0.3 and 0.75 V,
and the replica is then to be retuned. That change moves every figure of the
line and was not made in this revision.

16. Idle shift from the follower's recovery
===========================================

A closer look at the run of note 14 showed no slow node. Each reference pulls
vbias down by about 4 mV while its falling edge crosses the line, and vbias
recovers with the follower's time constant of about 1.3 ns. The next reference
starts only 3.6 ns after the last stage has switched, so it meets vbias still
0.8 mV low, while a reference after an idle meets a settled vbias. The slow
drift that looked like a tail was the bias still settling from the preset
release.

The follower's source now carries about 69 uA instead of 37 uA, from 100 units
of L = 1 um instead of L = 2 um, which halves its gate area on pbias. The
follower has 15 fingers, so that each finger carries the preset replica's
current. A first try with 200 units of L = 2 um settled only 693 ns after the
ramp at ss_hot in the start-up bench, because pbias then carried twice the gate
area. With the final follower and the replica of note 13 (source at 51 units),
the start-up bench settled in 0, 265.5, 81.5 and 63.5 ns after the ramp at tt,
ss_hot, ff_cold and ss_cold, with vbias time constants of 0.64, 0.73, 0.60 and
0.49 ns. In the block run of note 13 at tt, vbias before a reference then
differed by 0.2 mV between an active and an idle line, and the first reference
after an idle of 50 ns or 300 ns was within the 9 ps scatter of its
neighbours. The follower and the replica add about 70 uW to the column at tt.

17. Drawn line far slower than its schematic
============================================

The first drawn shrink_line, extracted with capacitance only, locked in its own
bench (the line alone behind kit buffers, vbias through 1 kOhm) at 0.599 V at
tt, 0.913 V at ss_hot, 0.548 V at ff_cold and 0.824 V at ss_cold, against 0.520,
0.566, 0.501 and 0.609 V for the schematic without wire loads in the same bench.
A first draft with clr_n routed beside the tap track did not lock at ss_hot at
all, because its coupling doubled the tap and mid loads. clr_n was moved to the
far side of the track band, vbias to Metal3 over the vss rail, and mid became a
short Metal1 link. Each tap now carries about 4.2 fF of wiring against the 2 fF
that the schematic assumes, and ss_hot keeps 37 mV below the 0.95 V limit of the
row. The column still simulates the schematic, and the stage is to be resized
with the extracted loads before the extracted line replaces it.

18. Power bench last in the CI queue
====================================

signoff starts the runs of the column's configuration in the order of the
specification's rows, so the power bench, whose row is among the last, starts
only when the frame runs and most shrink samples have ended. In the clean-clone
CI run of commit a7bf819 (run H) it started 44 minutes after .ci/run, and at the
72 CPU minutes that it took in run G the whole run would end near 120 minutes,
at CI's limit. The power deck now runs at reltol 1e-3 instead of 2e-4, because its
figure is the mean power of a 2 us window and not the timing of single edges.
The power bench alone at tt at the new tolerance gave 428.53 uW against 425.86 uW
in run G.

19. Lock voltage spread by the stage's own shrink
=================================================

With the drawn line, the loop node locks between 0.17 and 0.45 V over the
corners (the extracted line driven through the follower, one wide pulse a
loop-node step, development runs of 2026-12-23). With the starving device fully
on (vbias at the supply) the stage still shrinks the pulse by 71 ps at tt,
44 ps at ff_cold, 110 ps at ss_cold and 124 ps at ss_hot. The output inverter
has an NMOS nearly as wide as its PMOS, so its rise is slower than its fall,
and that difference grows at slow process and high temperature. At ss_hot the
starving device then has only about 30 ps a stage left to control, and the
line's gain there falls to 5 ps/mV where tt has 38.

A resized stage was drawn and extracted with a balanced output inverter (PMOS
0.9 um, NMOS 0.3 um), which leaves about 20 ps a stage at tt with the starving
device fully on. Loop-node lock voltages of the drawn variants at tt, ss_hot,
ff_cold and ss_cold, from the same development runs:

- starving device 0.9 by 2.5 um: below 0.15 V at every corner.
- 0.6 by 3.5 um: 0.21, 0.28, 0.21 and 0.21 V.
- 0.5 by 3.5 um: 0.28, 0.44, 0.27 and 0.33 V.
- 0.5 by 3.5 um with a 0.6 um input switch: 0.30, 0.42, 0.30 and 0.31 V, and
  0.29 and 0.32 V at tt with 1.08 and 1.32 V.

The last variant, with the extracted line in every bench and the preset
replica scaled to 50 units, was run in the frame at tt, ss_hot and ss_cold
(run I, signoff sim, 2026-12-23). No corner locked: the loop node stood at
0.07 V at ss_hot, 0.12 V at ss_cold and 0.27 V at tt after the preset, against
0.30 to 0.42 V at lock, and tt converted 5.5 LSB off. Note 20 gives the cause.
The start-up bench settled in 550.5 ns at ss_hot, over the 500 ns of its row.
The variant was therefore not adopted, and the column keeps the stage and the
schematic line of run G. The variant's sizes stay recorded here for the next
attempt, which first needs the preset of note 20.

20. Preset too slow for a loop node near 0.4 V
==============================================

In run I the replica preset could not charge the 1.9 pF loop node to near
0.4 V within the 32-cycle hold. A block run of the bias, the filter and the
follower with the frame's 100 ns ramp at ss_hot (development run of
2026-12-23) shows three causes in turn:

- bias_ref starts only about 80 ns after the ramp, because its start-up
  pull-up carries tens of nA;
- the replica's mirror gate pdrain, about 1 pF of gate area on four units of
  current, then slews for 50 ns;
- the replica's output resistance on the loop node is 58.5 kOhm at ss_hot in
  an AC run (18 kOhm at the starving replica, 12 kOhm at the follower finger,
  28 kOhm in the two preset switches, whose gates have little overdrive with
  the node near 0.4 V), a time constant of about 110 ns.

The loop node therefore stood at 0.07 V at the release at ss_hot. A first fix
(start-up pull-up four times stronger, 16 units on pdrain, the replica doubled
and wider switches) charged the node in time but overshot to 0.59 V at tt,
because the bias and the mirrors rang while the replica drew its current; it
was not adopted. The preset for the resized stage needs a driver of its own on
the loop node during the hold, for example a follower or a small amplifier
that settles the node within 100 ns and leaves it cleanly at the release.

21. Start-up check wrong for fast devices
=========================================

At the crossings ff_hot_low and ff_wcs the start-up bench printed 23 us, the
whole window after the ramp, because its check for a reference that never
started took any vbias below 0.5 V as stuck. Fast devices lock the line at a
vbias of 0.45 to 0.49 V, so a running bias was read as a dead one. A first fix
read nbias instead and failed the same way at ff_hot_low, where a running
reference holds nbias at 0.165 V. The check now reads the reference's supply
current at the end of the window, which is about 2 uA when the reference runs
and tens of nanoamperes from its start-up pull-up when it is stuck. The
crossings then settled in 216.5 ns at ff_hot_low and 132.5 ns at ff_wcs.

22. Dither and step at ff_cold from the integration error
=========================================================

One 40-slot window after lock at ff_cold, from frame runs cut at 800 ns
(development runs of 2026-12-23, nominal devices), gave a dither of 156.45 ps at
the frame's reltol of 2e-4, 45.90 ps at 1e-4 and 49.52 ps at 5e-5, with steps of
69.30, 40.81 and 22.79 ps. Block runs of the column at ff_cold with the
control's lines driven by sources show where the error comes from. In a block
deck at ff_cold, references of one loop-node voltage differed by 13.6 ps rms
(50.8 ps at most) at the frame's settings, by 15.5 ps rms at reltol 1e-4 with a
100 ps maximum step, by about 1.5 ps rms at reltol 1e-5 with the same step,
and by 0.5 ps rms at reltol 2e-4 with a 20 ps maximum step. With the frame's
200 ps maximum step the starved edge's delay to tap 16 came out about 100 ps short and hopped by about 25 ps with the step
history that each correction and idle leaves, so references of one loop-node
voltage differed by up to 50 ps. With a 5 ps maximum step one up and one down
correction moved the line by -16.7 and +15.2 ps at ff_cold, as the loop-node
step and the line's gain of about 50 ps/mV predict, and the idle shift fell to
0.6 ps at ff_cold (3.9 ps at tt, a smaller deck). The frame still runs with a
200 ps maximum step, because a 20 ps step doubled the run time of the block deck
and would take the frame at ff_cold beyond CI's limit. Its dither, step and
idle-shift figures at ff_cold therefore carry this error, and a cheaper setting
that bounds it is still to be found.

23. Power window stopped by the time step
=========================================

The power bench ran its 2 us window as one run at reltol 1e-3 after note 18,
and took 46.8 minutes in run J, the last bench of CI to end. Split into a
conversion window (the first microsecond, with the conversion) and a
calibration window run side by side, the calibration window stopped at 640.5 ns
with 'timestep too small', 318 ns into the window (tt, development run of
2026-12-23). The node that stopped the step was not traced. The calibration window now runs 500 ns at the frame's 2e-4, and
the conversion window keeps 1e-3, because its mean power does not rest on the
timing of single edges. In lock the calibration is stationary, so the frame's
mean power is the mean of the two windows' mean powers. The bench alone at tt
(development run of 2026-12-23, beside a CI run) gave 359.29 uW, with 220.41
and 127 uW for the analog column and the control in the conversion window and
289.67 and 81.5 uW in the calibration window. Its windows took 14.4 and about
20 CPU minutes, after about 2 minutes of lock search.

24. Latch-copy search centred on the line's shrink
==================================================

The shrink bench estimates each latch's set threshold on a copy of the latch
behind a drive stage of its own, in the same mismatch draw as the line. In the
first run at ss_hot (development run of 2026-12-23, two samples) every search
was centred on the input width that just sets latch 32 in the line, and the
bench stopped with 'latch copy 7 sets outside its search'. A single pulse
through a drive stage shrank by 105 to 137 ps there, while the line's stages
at lock shrank by 156 ps on average, so the copies set 15 to 63 ps below the
centre of its 64 ps half-span. Each copy's search is now centred on the width
at tap 32 that just sets latch 32 in the line plus the shrink of its own drive
stage, taken from the copies' first run. All four corners then ran with
thresholds inside their searches, at about 4 CPU minutes a sample.

25. Latch-copy decision outside its run
=======================================

In the clean-clone CI run of the new shrink bench (run P, 2026-12-23), sample 4
at tt stopped with 'find(AT) : out of interval' on every latch copy. Each
threshold run was a transient to the decision time itself, passed to ngspice
through $&, which prints six significant digits. In that sample the printed
stop rounded down, so the decision time lay just after the run's end. The
capture point's runs already ended 20 ps after their decision, and the copies'
runs now do the same. Run P was stopped once the failure was found.

26. Capture point beyond s1 - abs(delta) at slow process
========================================================

Once the shrink bench measured the capture point in every sample (run Q,
clean-clone CI of 2026-12-23), it lay beyond s1 - |delta| in sample 5 at
ss_hot (127 against 115.4 ps) and in samples 1 and 6 at ss_cold (113 against
110.2 ps and 119 against 115.7 ps). The end clock's replica of the stop path
leaves the capture point at about one setup time of sg13g2_dfrbp_1, which
grows at slow process faster than the first stage's shrink. One sg13g2_inv_1
input on end_clk now delays the end clock, and one on start_clk keeps the
launch of the reference pulse in step, so that Toff moved by less than 1 ps.
With nominal devices the capture point fell from 33 to 23 ps at ff_cold, from
51 to 35 ps at tt, from 103 to 77 ps at ss_hot and from 111 to 87 ps at
ss_cold (development runs of 2026-12-24). A buffer in place of the loads
lowered it to -1 ps at ff_cold and was not taken. In run R every sample lay
inside its bound, the closest 5.1 ps under it at ss_hot.

27. Thermometer read over setup at the slow corner
==================================================

In the first run of the stock flow on tdc_control (development run of
2026-12-24), the path from therm and from the clr_n register through the
32-input ones count, the subtraction and the range compare into the output
register missed setup by 1.54 ns at the slow corner. The tree takes about
3.7 ns there, and clr_n, which masks latch 32, is launched on the falling edge,
so that path had half a cycle. No port budget mends it. The output register
loads the thermometer on the third edge after the one that raises done, so the
taps have settled long before, and the SDC now checks these paths one period
late with hold unchanged. The logic bench holds that assumption: at every
result load the thermometer and clr_n must have been steady since 2.5 ns after
the edge two cycles earlier, and they were at least 13.6 ns steady in every
load of the bench.

28. fire against the falling clock gate
=======================================

With fire budgeted at 1.5 ns, the path from fire to the gate of the falling-edge
clock gate missed setup by 0.56 ns at the slow corner. arm rises on the falling
edge inside the fire cycle, so fire has half a period, and the gate's clock pin
sees about 0.45 ns less latency than the registers. fire is now budgeted as the
sequencer flip-flop's clock-to-output at slow (0.4 ns) plus 0.6 ns for its
wire across the array, 1.0 ns in all, and repair closes the path with 0.05 ns
to spare. That margin is small and is set by the design, so a later change to
arm's timing must keep this path in view.

29. Testbench dither count off by two
=====================================

Once the logic testbench drove the real-number line model, its dither check
read 24 up and 26 down corrections. The first dither reference repeated the
setting of the window before it, so one outcome came twice. Dither now starts
from the line's last setting, and the check passes unchanged.

30. Model table off the line
============================

The agree bench's first table stage, driven by a kit buffer through one stage
and loaded by one, shrank 2.5% more than a stage inside the line. Behind a
3 kOhm source both the table stage and the line then coupled onto their own
vbias, and the line shrank 3.8% less than the table. A linear interpolation of
the shrink between table points 50 mV apart erred by up to 4.9% (development
runs of 2026-12-24). The table stage now has two drive and two load stages,
vbias is held through 10 Ohm in both decks, and the shrink is interpolated as a
cubic in its logarithm, which leaves the model within 0.4% of the line at every
corner in run T.

31. Planted tap-wire fault voided its run
=========================================

With every tap wire at 10 fF, the first agree bench's line fell after its run
had ended, and the failed measurement voided the run, which sign-off does not
count as a catch. The tap widths are now read from a raw file, the figure uses
the deepest tap whose pulse is whole, and the run lasts twice the table's fall
delay longer. The fault then fails the agree row at every corner (28.6 to 36.1%
in run T's fault runs).

32. Drawn line sets latch 32 after E2 at slow process
=====================================================

Block runs were made of the column's own blocks as radarcolumn.sp connects them
(interval_gen, the extracted shrink_line, bias_ref, vbias_buffer, the control
buffers, the q wire loads and one kit inverter input on each q), with the clock
through a kit sg13g2_buf_4 with 50 ps edges and 20 fF, nominal devices, cal and
arm high, and the loop node held 10 mV above the drawn line's open-loop lock
point. At ss_hot and ss_cold the reference started at E0 survived the line, but
tap 32 rose about 10.5 ns after E0, and latch 32's output switched at E0 +
11.18 ns (ss_hot) and E0 + 11.20 ns (ss_cold). The buffered clock edge E2 that
samples it came at E0 + 10.24 ns. With the loop node 250 mV above the lock
point, latch 32 still set after E2 (E0 + 10.65 and 10.30 ns). Every slot
therefore reads a vanished pulse, the pump only raises the loop node, and the
loop runs to the top of its range. The whole column at ss_cold with tdc_control,
its loop node started 32 mV above the lock point, decided up in all 14 slots.
At tt the drawn line set latch 32 1.5 ns before E2, with tap 32 rising 8.2 ns
after E0.

At lock 32 tr = T + delta + 32 tf, so the arrival at tap 32 grows with the free
falling edge's delay tf, and each drawn tap carries 4.2 fF of wiring against the
2 fF estimated (note 17). The same deck with the schematic line at ss_cold set
latch 32 before E2 near its lock point, although its tap 32 rose more than 9 ns
after E0. The column's benches hold the schematic line and never locked at the
slow corners because of the preset, so none of them had run a reference near
lock at the slow corners with the drawn line. The preset servo of the plan does
not cure this, because no loop-node voltage brings latch 32 ahead of E2. A fix
must shorten tf at slow process or sample latch 32 later than E2. Both change
the plan, and neither has been made, so lock and the rows after it stay open at
ss_hot and ss_cold.

33. Boundary code too wide on the drawn line at ss_cold
=======================================================

A block run measured the code widths of the extracted shrink_line with
bias_ref, vbias_buffer, the clear buffers and the q loads as in the column,
driven through a kit sg13g2_nor2b_1 as the generator drives it. The loop node
was held at the open-loop lock point where the generator's own reference (T +
Toff at the line input) just sets latch 32, every latch's edge was found by
pulse trains to 5 ps, and DNL was taken in units of the mean code width T/32
with the period-boundary code counted. At ss_cold in mismatch sample 2, DNL was
0.765 LSB against 0.6, in the boundary code, which was 275.7 ps wide (INL
0.765, inside 1). With nominal devices the boundary code at ss_cold was
256.1 ps wide on the drawn line (DNL 0.639) against 123.3 ps on the schematic
line (DNL 0.211). The first mismatch sample met the row at all four corners
(0.23 to 0.43 LSB), and five more samples at tt gave 0.42 to 0.51 LSB, each
time in the boundary code.

The boundary code is s1 - delta wide. On the drawn line the tap wiring raises
the pulse width that sets a latch, while the Toff chain in interval_gen, which
is meant to track that threshold, does not carry the tap wire. delta therefore
moves from about +23 ps on the schematic to about -116 ps on the drawn line at
ss_cold, and to about -56 ps at tt. The shrink bench holds the schematic line,
so it did not show this. The Toff chain is to carry the drawn tap's wire load,
so that Toff' tracks the drawn latch's threshold. That change has not been
made, and DNL on the drawn line stays open.

34. Stop just outside the capture point read low at slow process
================================================================

A block run of the column body at the drawn line's lock point stepped the stop,
from a kit buffer, from 120 ps before a clock edge to 40 ps after it. At ss_hot
and ss_cold, once the stop's lead came within a few tens of picoseconds of the
capture point, the end flip-flop's clock-to-output delay grew, and the pulse
grew with it, by 357 ps at a lead of 5.1 ps at ss_hot and by 409 ps at 10.5 ps
at ss_cold. The code fell by up to 2 LSB (ss_hot) and 3 LSB (ss_cold) over
about 10 ps of stop time, and returned to the boundary code once the stop was
inside the capture point. At tt and ff_cold the pulse grew by at most 38 and
11 ps, and the code held. The capture bench bisects only the lead at which the
following edge takes the stop, so it did not see this window. No row is missed,
because DNL and INL are code-density rows and the window is about 10 ps of stop
time. The circuit is unchanged, and the datasheet states the behaviour.
