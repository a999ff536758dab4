.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the plan review and their cover
.. ----------------------------------------------------------------------------

===========================
radarcolumn design review
===========================

1. Scope
========

The column plan was reviewed against the specification before design work began,
by reviewers who had no part in the plan and who worked concrete cases by hand. A
second reading of the plan added five cases later. Each finding below was checked
against the plan's own numbers, and the plan was fixed where the finding held.

2. First review
===============

The table lists each finding with its failing case, its severity, the fix, and the
bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1.1
     - The tap idles low and its buffer idles high, so a latch set by a high input is
       set again as soon as its clear falls. Latch 32 reports a survivor in every slot
       and every conversion reads k = 32.
     - breaks function
     - NAND set-reset latch set by the inverted tap (active low) and cleared by clr_n.
       Latch 32 is set-dominant.
     - shrink bench (the thermometer must follow the pulse width), frame conversions
   * - 1.2
     - In calibration the edge that starts the reference also clocks the end
       flip-flop. If the data wins the race the reference is only Toff wide and the
       loop never locks.
     - breaks function
     - The end flip-flop's data is enabled by the falling clock edge after the
       starting edge in calibration, and before arm in conversion. The enable gate is
       in both paths.
     - frame lock row at every corner
   * - 1.3
     - With 32 s = T + delta the boundary code is s - delta wide, a DNL of
       -31 delta / T. A one-sided delta of +0.5 LSB misses the DNL row once a stage
       is 0.2 LSB off.
     - breaks a row
     - delta centred on zero within 23 ps. Toff is a replica of the tap buffer and
       the latch's set path, so it tracks Wth.
     - shrink bench (boundary code counted, delta_ps printed), dnl and inl rows
   * - 1.4
     - 400 cycles leave about 170 corrections. From a preset 2 ns fast the gap needs
       200 corrections, and from 2 ns slow the first steps exceed 20 ps. A preset at a
       fraction of the supply moves by 60 mV.
     - breaks rows
     - Preset from a replica of the follower and a starving device carrying the lock
       current. Line length at the preset within 1 ns of lock, step at lock 11 to
       13 ps.
     - frame lock and step rows (step_ps over the whole run, line length at the preset
       printed)
   * - 1.5
     - The pump acts while the next reference is in the line. With a slow follower the
       next pulse sees less than half a correction and the limit cycle spans three
       steps, 54 ps at an 18 ps step.
     - breaks a row
     - Step at lock 13 ps at most, vbias time constant 1 ns at most, no decoupling
       above 0.3 pF.
     - frame dither row over at least 40 slots, startup bench (tau_vbias_ns)
   * - 1.6
     - A slot launched one cycle before the laser edge sets taps 1 to 31 and ends on
       the laser edge, and a clear of every latch can fall on the laser edge.
     - breaks function
     - No slot starts once conv is registered, conv leads the laser edge by five
       cycles or more, a late conv is refused with err, and calibration resumes only
       after the code is registered and conv is low.
     - tdc_control testbench in both slot phases, frame conversion in the first
       period
   * - 1.7
     - code = 32 Nc - k runs from 1 to 8192, and an 8-bit counter wraps on the 256th
       edge.
     - breaks function
     - code = 32 (Nc - 1) + 31 - k, the window closes at the 257th edge, and -1 in the
       first period is clamped to 0.
     - tdc_control testbench, frame conversion near the end of the range
   * - 1.8
     - Three whole-column locks in the supply bench and faults that rerun long rows
       brought the CI time to 238 of 240 CPU minutes.
     - breaks the CI aim
     - The supply bench starts from the lock voltage found by bisection, power has a
       bench of its own, and faults aim at short rows.
     - the CI run, with the run time of each bench in the README
   * - 1.9
     - About 35 free-running flip-flops took 250 uW of clock power and left 10 uW of
       margin.
     - degrades margin
     - Every register is clock-gated with sg13g2_lgcp_1, and no flip-flop runs on
       the free clock. The counter's upper bits are clocked only on a carry.
     - power row
   * - 1.10
     - A 600 ns interval is a whole number of periods, so its stop lands next to a
       fine-code boundary and dither alone can flip the code.
     - degrades margin
     - None to the test. The supply bench prints the stop's phase and the line length
       beside the code move.
     - supply row

3. Second review
================

The second reading worked five cases through the plan. The table gives each case
that held and its disposition.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - A stop 1.282 us after the laser edge is taken before the 257th edge, and the
       full result 8204 wraps to 12 in 13 bits with ovf clear. Nc - 1 = 256 also
       wraps in an 8-bit counter.
     - breaks function
     - The counter keeps its carry. ovf is set whenever the full-width result exceeds
       8191, and Nc = 257 with k = 32 gives 8191.
     - tdc_control testbench, stops on both sides of 1.28 us
   * - 2.2
     - If cal or arm changes after a rising edge, the control signal and not the clock
       edge sets the start latch, the reference is 0.3 ns short, and the code before
       each boundary becomes 447 ps wide.
     - breaks a row
     - cal and arm change only on falling clock edges, so a rising clock edge always
       starts the reference.
     - tdc_control testbench (cal and arm change while the clock is low), frame lock
       row
   * - 2.3
     - A stop less than the data path plus setup before a clock edge misses that edge.
       With 260 ps of capture lead, code 31 is 260 ps wide and code 30 is 52 ps.
     - breaks a row
     - The end flip-flop's clock passes a replica of the stop's path, so the capture
       lead is about the flip-flop's setup time, between 0 and s - delta.
     - shrink bench, which bisects the capture point in every corner and sample
       and counts it in the code widths of dnl_lsb and inl_lsb
   * - 2.4
     - A dark count in the half cycle before the laser edge ends the pulse on the laser
       edge, and a valid false code is given while the real echo is lost.
     - breaks function
     - A pulse ended by the laser edge or an earlier edge sets err and withholds valid.
     - tdc_control testbench, stop before the laser edge
   * - 2.5
     - The DNL and INL rows use tap pulse widths and leave out the mismatch of each
       latch's threshold, which moves each code transition by the difference of
       neighbouring thresholds.
     - breaks a row unseen
     - Each latch's threshold measured in the same mismatch sample.
     - shrink bench, which counts the thresholds in the code widths. They are
       estimated on copies of the latches behind drive stages of their own in
       the same draw, not on the line's own latches.

4. Review of the revised plan
=============================

After the first whole column had run, the plan was revised and read again
against the specification, the revised plan and the column's own failure notes.
The table gives each case that held, its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - The first references after an idle line were 100, 47 and 30 ps off. A
       conversion after an idle sees the same error, and the boundary code takes
       31/32 of it.
     - breaks rows
     - The cause is removed at the bias (doc/failures.rst, notes 13 and 16): the
       preset replica runs at all times, so the release no longer kicks nbias, and
       the follower recovers within the 3.6 ns between the last stage's switching
       and the next reference. The idle shift has a budget of 15 ps.
     - frame bench (idle_shift_ps at every corner), startup bench (tau_vbias_ns)
   * - 3.2
     - The first reference after a conversion differs from the last one before it
       by more than one correction, so the step row counted up to three.
     - breaks a row
     - The last slot before a conversion is a probe that pumps nothing, the first
       slot after it decides nothing, and step_ps counts references exactly one
       correction apart.
     - tdc_control testbench (probe and first slot checked in both phases), frame
       bench (step_ps, idle_shift_ps)
   * - 3.3
     - A capture point of one setup time of sg13g2_dfrbp_1 lies beyond
       s - abs(delta) at slow process.
     - breaks a row
     - The end flip-flop's clock is to get about half a setup time of kit-cell
       delay and Toff is to be shortened to match.
     - shrink bench, which measures the capture point at every corner and sample
       against s1 - abs(delta). The end clock carries one inverter load of added
       delay, and the launch clock the same, so that Toff keeps its width in
       place of being shortened (doc/failures.rst, note 26).
   * - 3.4
     - From a preset 1 ns fast, lock needs about 256 cycles and the frame about 372.
     - breaks rows and CI
     - Preset held 32 cycles after rst_n, the preset window 0.8 ns, lock budgeted
       at 250 cycles, and the frame capped at 350 cycles.
     - frame bench (lock_cycles, preset_line_ns, at most 350 cycles), testbench
       (preset hold counted edge by edge)
   * - 3.5
     - The CI table added up to about 500 CPU minutes against 480.
     - breaks the CI aim
     - The power and supply benches start from the lock voltage with the loop
       node held by .ic, the frame is capped at 350 cycles, and the budget is 75
       minutes on 8 cores of the slower machine.
     - the README's table of run times

5. Review of the second revision
================================

The preset servo, the resized stage, the integration budget and the
verification plan that answer the second column's runs were read by one
reviewer who had no part in them, by hand calculation. The five findings were
checked against the plan's numbers, and the plan was fixed for each. None of
the fixes is built yet, so no bench covers them so far, and each stays open in
signoff/pending (preset_window, loop_node_range, the lock and step rows, and the
parts preset_servo and integration_setting). The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4.1
     - The servo cancels the follower's Vgs, so the preset follows the replica's
       current alone, which bias_ref holds nearly constant over the supply. The
       resized stage locked at 0.29, 0.30 and 0.32 V at 1.08, 1.2 and 1.32 V, so the
       supply alone moves the release by 0.45 to 0.75 ns either way.
     - breaks the preset window, lock and frame length
     - Part of the preset current comes through a kit resistor from vdd. The preset
       bench runs the line open-loop at the servo's level at vdd_low, vdd and
       vdd_high. The window is 0.6 ns.
     - not yet built; the preset bench's line length at the three supplies, and
       acquire's lock row at every corner
   * - 4.2
     - With lock near cycle 190 to 235 in a 300-cycle frame, only 13 to 36
       references are left for dither, and the bench withholds dither and lsb.
     - breaks rows at a fast-preset corner
     - Acquisition and conversion become separate benches: acquire from power-up to
       10 slots after lock, and frame from the lock voltage by .ic.
     - not yet built; acquire's lock row, and the frame's dither, lsb and function
       rows at every corner
   * - 4.3
     - A step is the difference of two references, so 3 ps rms of integration error
       on each prints a true 12 ps step near 20 to 23 ps.
     - breaks the step row on numerical noise
     - Integration error within 1 ps rms, the step at lock 9 to 12 ps and the largest
       acquisition step 16 ps, in short runs at that setting.
     - not yet built; the failure note of every setting tried, and the steps bench at
       every corner
   * - 4.4
     - The accurate setting doubles a block deck's cost at ff_cold, so a 300-cycle
       frame there costs 90 CPU minutes and the table about 670.
     - breaks the CI budget
     - acquire keeps the cheaper setting, steps and frame are short runs from known
       loop-node voltages, every bench is booked at ff_cold's cost, and the budget
       is 85 minutes and 650 CPU minutes on 8 cores of the slower machine.
     - the README's table of run times
   * - 4.5
     - Broken at vpre, the servo's loop shows about -20 degrees of margin on a loop
       whose real margin is about 80 degrees, because the amplifier's output then
       sees only its own 20 fF.
     - judges the wrong loop
     - The loop is broken between vbias and the amplifier's input gate, and the bench
       prints the unity-gain frequency beside the margin.
     - not yet built; the preset bench's phase margin at every corner and supply end

6. Findings on the drawn line
=============================

Block runs of the extracted line in the column's setting found three cases
that the plan did not cover. The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - At ss_hot and ss_cold the drawn line sets latch 32 after E2 at every
       loop-node voltage, so every slot reads vanished.
     - breaks lock
     - none yet, and the preset servo does not cure it
     - failure note 32, pending lock row
   * - 5.2
     - The Toff chain lacks the drawn tap wire, so delta falls to about -116 ps
       at ss_cold and DNL reaches 0.765 LSB.
     - breaks a row
     - none yet
     - failure note 33, pending drawn_line_dnl
   * - 5.3
     - At the slow corners a stop just outside the capture point is ended late
       and reads up to 3 LSB low.
     - no row
     - none yet, stated in the datasheet
     - failure note 34
