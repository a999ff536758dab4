.. ----------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the radarcolumn TDC column
.. ----------------------------------------------------------------------------

=====================================
radarcolumn time-to-digital converter
=====================================

1. Design
=========

radarcolumn is one column of a direct time-of-flight lidar image sensor on IHP
SG13G2. It converts the time from a laser edge to the first stop of its SPAD
pixel into a 13-bit code with a 156.25 ps LSB over 1.28 us, from a 1.2 V core
supply in sg13_lv devices. An 8-bit coarse counter counts whole periods of the
200 MHz clock, and a pulse-shrinking delay line of 32 static CMOS stages
interpolates the stop's fraction of the last period in 5 fine bits. A
delay-locked loop holds the line's total shrink to one clock period with no
trim.

The interval generator makes a pulse from the stop to the next rising clock
edge, widened by a fixed offset Toff. Each stage delays the pulse's rising edge
through a starved pull-down and leaves its falling edge free, so the pulse
loses s = tr - tf in every stage. A NAND set-reset latch behind a buffer at
each tap records whether the pulse is still there. The code is

    code = 32 (Nc - 1) + 31 - k

where Nc is the number of rising clock edges after the laser edge up to the
one that ends the pulse, and k is the number of latches set. A result of -1 in
the first period is clamped to 0, and a result above 8191 reads 8191 with ovf.

Between conversions the generator takes a rising clock edge as its stop on
every second cycle and sends a reference pulse one period plus Toff wide.
Latch 32 then tells whether the reference survived the line, and a
current-steering charge pump moves the loop node down after a survivor and up
after a vanished pulse, for one clock period. A PMOS source follower copies the
loop node onto the 32 starving gates. At lock the reference just vanishes at
tap 32, so 32 s = T + delta, where delta is the difference between the
offset that reaches the line and the threshold of latch 32.

The block diagram shows the signal path along the top and the loop below it.

::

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

The blocks are hand-written SPICE subcircuits in circuits/, and tdc_control is
synthesisable SystemVerilog in rtl/. The table lists the blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - shrink_stage
     - starved inverter and balanced output inverter, one stage of the line
   * - tap_latch, tap_latch_last
     - tap buffer and NAND set-reset latch; the last one is set-dominant
   * - shrink_line
     - 32 stages with their latches, a dummy stage after tap 32 and dummy units at
       the row ends; the drawn block
   * - interval_gen
     - stop and clock selector, start and end flip-flops, calibration enable and the
       Toff chain
   * - charge_pump
     - steered current source and sink with rail-limited switch drive
   * - loop_filter
     - 1.9 pF cap_cmim loop capacitor and the replica preset
   * - vbias_buffer
     - PMOS source follower onto the starving gates
   * - bias_ref
     - self-biased current reference with a kit resistor and start-up
   * - tdc_control
     - coarse counter, ones-count encoder, calibration schedule, output register

2. Pins
=======

The column's pins are listed in the table. Logic levels are those of the core
supply.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 200 MHz clock; the laser fires on a rising edge
   * - rst_n
     - input
     - active-low reset; may rise as soon as the supply ramp ends
   * - conv
     - input
     - conversion request, at least five cycles before the laser edge
   * - fire
     - input
     - high for the one cycle whose rising edge fires the laser
   * - stop
     - input
     - first photon edge from the SPAD pixel
   * - code[12:0]
     - output
     - result, valid while valid is high
   * - valid
     - output
     - result presented, held while conv is high
   * - ovf
     - output
     - no stop within 256 periods, or a result above 8191
   * - err
     - output
     - conv too late, or a stop before the laser edge; valid is withheld
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground

3. Operating conditions
=======================

The column works with no trim over the conditions in the table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 200
     -
     - MHz
   * - Conversion rate
     -
     - one every 2 us
     -
     -

Sign-off runs four corners, listed in the table. The crossings of the ranges
that the corners leave out are run outside CI and recorded in
doc/crossings.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, bipolars
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs

4. Results
==========

The figures come from run T, `.ci/run` of commit 59aed63 on a clean clone,
started at 09:12 UTC on 2026-12-24 on an 8-core machine. The transistor
figures are taken on the schematic with estimated wire loads, because the drawn
line is not yet in the column's benches. The model's figures come from the
real-number model with parameters from block runs at the same corner. The
table gives each row of the specification with its limit and its figure at each
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ff_cold
     - ss_hot
     - ss_cold
     - Source
     - Status
   * - LSB after lock (ps)
     - 140.4 to 171.6
     - 154.18
     - 152.50
     - no lock
     - no lock
     - schematic
     - open
   * - lock from power-up (cycles)
     - 400
     - 188.6
     - 58.5
     - no lock
     - no lock
     - schematic, frame bench
     - open, acquire bench not built
   * - dither after lock (ps peak to peak)
     - 50
     - 37.90
     - 126.33
     - no lock
     - no lock
     - schematic
     - open
   * - largest step of one correction (ps)
     - 20
     - 23.57
     - 118.01
     - 78.87
     - 48.34
     - schematic, frame bench
     - open, steps bench not built
   * - DNL, worst of 8 mismatch samples (LSB)
     - 0.6
     - 0.24
     - 0.32
     - 0.30
     - 0.29
     - schematic
     - met on the schematic. Fails at ss_cold on the drawn line, in a mismatch
       sample and with nominal devices.
   * - interpolator INL, worst of 8 samples (LSB)
     - 1
     - 0.46
     - 0.51
     - 0.57
     - 0.58
     - schematic
     - met on the schematic. On the drawn line, DNL fails at ss_cold in a
       mismatch sample and with nominal devices.
   * - bias settled after the ramp, vbias within 1% of its final value, 1 us
       and 20 us ramps (ns)
     - 500
     - 0
     - 77.5
     - 252.5
     - 47.5
     - schematic
     - met
   * - interval error of the conversions (LSB)
     - 2
     - 0.518
     - 0.445
     - withheld
     - 4.429
     - schematic
     - met at tt, open elsewhere
   * - code move of 600 ns over the supply (LSB)
     - 1
     - 0
     -
     -
     -
     - schematic
     - met
   * - column power (uW)
     - 500
     - 371.15
     -
     -
     -
     - schematic and gate netlist
     - met
   * - model against transistors, stage shrink (%)
     - 5
     - 0.191
     - 0.244
     - 0.343
     - 0.395
     - model and schematic
     - met
   * - logic bench failures
     - 0
     - 0
     -
     -
     -
     - RTL and line model
     - met
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     - RTL in Icarus
     - met
   * - setup slack, slow and fast, 5% derate (ns)
     - at least 0
     - 0.0505
     -
     -
     -
     - routed control
     - met
   * - hold slack, slow and fast, 5% derate (ns)
     - at least 0
     - 0.1191
     -
     -
     -
     - routed control
     - met
   * - routing violations
     - 0
     - 0
     -
     -
     -
     - routed control
     - met
   * - stretch: DNL (LSB)
     - 0.3
     - 0.238
     - 0.320
     - 0.299
     - 0.291
     - schematic
     - missed at ff_cold
   * - stretch: averaged full-range INL (LSB)
     - 0.1
     - 0.0968
     - 0.0893
     - 0.0906
     - 0.0901
     - model
     - met

The locked lock and step rows read benches that start from power-up and from
known loop-node voltages (acquire and steps). Those benches are not built, so
the table gives the frame's own figures, and both rows stay open. At ss_hot the
frame withholds the interval error, because the stop of the second conversion
landed 115 ps from its clock edge against the 100 ps allowed. Every open row and
its reason is listed in signoff/pending.

The plot shows the fine-code DNL and INL of the first mismatch sample at each
corner, from the shrink bench's code widths. The widths count each latch's
threshold and the capture point of the end flip-flop.

.. image:: linearity.png

The second plot shows the loop node and the line length in the frame bench
from the supply ramp. tt and ff_cold lock, and the slow corners start far from
lock and do not reach it within the run. At ss_hot the line is longer than the
16-tap measurement reaches, so no length is drawn there. Both plots are made by
doc/plots.py from run T's folders (``make plots RUN=T``).

.. image:: acquisition.png

5. LSB error
============

The loop holds the line's total shrink at T + delta, so the LSB after lock is
(T + delta) / 32 on average, and every error of a single LSB is a share of that
split. The table gives each contribution at the typical corner with its source.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Effect on one LSB (ps)
     - Source
   * - offset delta at lock
     - -2.07 on the mean (154.18 against 156.25). On the drawn line delta is far
       more negative at ss_cold, which widens the boundary code beyond the DNL
       limit there (design failures, note 33).
     - frame bench, schematic, tt, and block runs of the drawn line, ss_cold
   * - stage mismatch
     - 7.08 one sigma a stage (7.80 to 7.82 at the slow corners), 131.1 to 176.5 over
       the 256 stages of 8 samples
     - model bench copies and shrink bench samples, schematic, tt
   * - loop dither
     - 1.18 peak to peak (37.90 ps of line length over 32 stages)
     - frame bench, schematic, tt
   * - supply, 1.08 to 1.32 V
     - 1.4 peak to peak (line 4.995, 4.951 and 4.956 ns)
     - supply bench, schematic, tt
   * - extraction
     - not measured in the column
     - the drawn line is not yet in the column's benches

Stage mismatch moves single code widths and not their mean, and it is the
largest term by far, which is why DNL and INL are held under mismatch. Loop
dither and supply move every code together. The extracted line was measured
only open-loop, in its own sign-off and in block runs. In its own sign-off it
locks at 0.599 V at tt (run T) against 0.52 V for its schematic, because each
tap carries 4.2 fF of wiring against the 2 fF estimated (design failures,
note 17). The loop absorbs such a change at tt and ff_cold. At ss_hot and
ss_cold the slower stages bring the reference to latch 32 after E2 (section
6.1), so the drawn line cannot lock there. At tt and ff_cold the extracted
line's share of the LSB error after lock is a matter of delta and the loop
node's reach, both still open (signoff/pending).


6. Timing
=========

6.1 Calibration slot
--------------------

A slot is two clock cycles with rising edges E0, E1 and E2, and E2 is the next
slot's E0. The table gives its events.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - E0
     - The clock edge, selected as the stop while the clock was low, starts the
       reference pulse.
   * - E0 + T/2
     - The falling clock edge enables the end flip-flop, so the starting edge can
       never end the reference.
   * - E1 + Toff
     - The reference's falling edge enters the line.
   * - E0 + 32 tr
     - The rising edge reaches tap 32, and a survivor sets latch 32, which must
       happen before E2. With the drawn line at ss_hot and ss_cold it happens
       after E2 at every loop-node voltage, so the loop cannot lock there.
   * - E2
     - tdc_control samples and clears latch 32, and the next reference starts.
   * - E2 to E3
     - The charge pump steers its current for one period, up after a vanished
       pulse and down after a survivor.

6.2 Conversion
--------------

conv must be high at least five cycles before the laser edge. Once it is
registered no further slot starts. The last slot before the conversion is a
probe whose decision is not pumped, and the first slot after it decides
nothing, so the conversion sees the line that the last reference saw. arm
rises on the falling edge before the laser edge, after the last correction
and a clear of every latch. The generator takes the first stop only and ends
its pulse at the next rising edge, which also raises done. Two cycles later the
thermometer is encoded, and code and valid are presented. The window closes
at the 257th edge after the laser edge. Calibration resumes once the code is
registered and conv is low.

A stop that arrives less than the capture point before a clock edge is ended by
the following edge. It saturates the line (k = 32) and reads the same code as a
stop just before the edge, so the capture point must lie between 0 and
s - abs(delta). At ss_hot and ss_cold, a stop a few picoseconds outside the
capture point is ended late, because the end flip-flop's clock-to-output delay
grows near its setup time, and it reads several codes low.

6.3 Power-up
------------

rst_n is low while the supply ramps. While it is low and for 32 cycles after it
rises, the loop node is held at the replica preset, no pulse is sent and the
pump is idle. Calibration starts at the first slot after the release.

7. Model
========

A real-number SystemVerilog model of the line and the loop runs in Icarus
(model/). Each stage shrinks the pulse by s(vbias) and delays its rising edge by
tr(vbias), both interpolated from a table of five starving-gate voltages, with a
fixed mismatch offset a stage and a latch drawn from a seed. The interval
generator adds Toff' and the capture point, and the loop applies the pump's up
and down steps to the loop node one slot after each decision, with the
follower's gain and time constant deciding how much of a correction the pulse in
flight sees. The model bench takes every parameter from block runs at the same
corner. The table gives those of the typical corner in run T.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Block run
   * - stage shrink mismatch, one sigma (ps)
     - 7.08
     - 16 stage copies with the kit's mismatch sections
   * - latch threshold mismatch, one sigma (ps)
     - 7.15
     - 16 latch copies
   * - pump step up and down (mV)
     - 0.260 and 0.208
     - charge pump at the loop node of lock
   * - follower time constant (ps)
     - 810
     - vbias_buffer
   * - delta (ps)
     - -17.65
     - generator and latch copies

The model's delta comes from copies of the generator and latch rather than
from the line's tap widths, and differs from the shrink bench's (-51.28 to
-23.39 ps at tt). The mismatch sigmas come from 16 copies, so they are known to
about 18%. The model leaves out the line's own coupling onto vbias and takes
the idle shift as zero. The agree row compares the model's shrink with the
transistor line's at 0.6 V on the starving gates, where they differ by 0.19 to
0.40% over the corners.

8. Layout
=========

shrink_line is drawn by layout/shrink_line.tcl from the kit's device generators
in Magic. A unit holds one stage and its tap latch, and 32 units sit in two rows
of 16 that run in opposite directions, with a dummy unit at each row end. Stage
j sits beside stage 33 - j, every tap wire has the same length through the fold,
and the 32 starving devices come from one generator cell in one orientation.
The block is about 331 um by 13.4 um. It passes DRC and LVS in its own sign-off
(signoff/shrink_line.toml), where the extracted line locks open-loop at 0.599 V
at tt, 0.548 V at ff_cold, 0.913 V at ss_hot and 0.824 V at ss_cold (run T).
The picture is made by layout/shrink_line_png.py.

.. image:: shrink_line_layout.png

9. Open items
=============

The column locks and converts at tt and ff_cold, and not at the slow corners,
where the open-loop replica preset leaves the line too far from lock. With the
drawn line the slow corners cannot lock from any loop-node voltage, because
latch 32 is set after E2, the clock edge that samples it (section 6.1). The
preset servo of the next revision, the resized and drawn stage in the column,
the front dummy stage and the acquire and steps benches are not built. Until
they are, the rows lsb, lock, dither, step and function stay open, and
signoff/pending lists each with its best figure.
