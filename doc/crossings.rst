.. ----------------------------------------------------------------------------
.. crossings.rst   Block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

===========================
radarcolumn range crossings
===========================

1. Crossings
============

The four corners of the sign-off pair slow process with the low supply and fast
process with the high supply and cold. The crossings below are the cases that
those corners leave out. Slow and cold is the corner ss_cold, which CI runs. The
other three are corners of signoff/crossings.toml, and ``make crossings`` runs
the shrink bench (nominal devices, no mismatch sample) and the start-up bench at
each of them, outside CI. The table lists the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_wcs
     - ff
     - 1.2
     - 27
     - wcs
   * - ss_bcs
     - ss
     - 1.2
     - 27
     - bcs

2. Results
==========

The figures below come from the schematic with estimated wire loads, in one
``make crossings`` run on the circuits of run R (the revision of the README's
results), started at 01:53 UTC on 2026-12-24. The shrink bench gives the line's
open-loop figures and holds neither the loop filter nor the follower. With
nominal devices the latch copies carry no mismatch, so their threshold spread
(under 1 ps) is not a mismatch figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DNL (LSB)
     - INL (LSB)
     - delta (ps)
     - Capture point (ps)
     - s1 - abs(delta) (ps)
     - Lock vbias (V)
     - Thermometer
   * - ff_hot_low
     - 0.060
     - 0.285
     - -31.3
     - 45
     - 98.2
     - 0.451
     - follows the width
   * - ff_wcs
     - 0.156
     - 0.213
     - -44.0
     - 31
     - 88.6
     - 0.486
     - follows the width
   * - ss_bcs
     - 0.062
     - 0.124
     - -18.6
     - 49
     - 126.7
     - 0.605
     - follows the width

The line converts at every crossing, with DNL and INL inside the
specification's limits, and the capture point lies between 0 and
s1 - |delta| at each. delta misses its 23 ps budget at ff_hot_low and ff_wcs,
as it does at the corners, and stays on the list of open budgets.

The start-up bench gave the following figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_ns
     - vbias at preset (V)
     - vbias time constant (ns)
   * - ff_hot_low
     - 212.5
     - 0.450
     - 1.04
   * - ff_wcs
     - 126.9
     - 0.458
     - 0.90
   * - ss_bcs
     - 17.5
     - 0.627
     - 0.46

The bias settles within the row at every crossing. The fast crossings were
first read as 23 us, because the bench's check for a reference that never
started took any vbias below 0.5 V as stuck, while fast devices lock the line
at a vbias of 0.45 to 0.49 V. The check now reads the reference's own supply
current, which is about 2 uA when it runs and tens of nanoamperes when it is
stuck (doc/failures.rst, note 21). The vbias time constant at ff_hot_low is
1.04 ns, 4% over its 1 ns budget, and stays on the list of open budgets.
