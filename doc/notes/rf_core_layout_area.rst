Area of the RF core
===================

The plan gives the whole transmitter 0.1 mm2, and the shaper core takes 79,639 um2, which leaves about
20,400 um2 for the RF core. The drawn RF core does not fit that.

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Size (um)
     - Area (um2)
   * - every block group in its own tier (commit 8e517c8)
     - 246.5 x 168.6
     - 41,559
   * - three tiers under the capacitor array (working tree before commit 121db1e)
     - 216.4 x 142.1
     - 30,751
   * - the same with the VSS tracks between the Gm drains (commit 121db1e)
     - 216.4 x 143.4
     - 31,028
   * - the Gm tails under the capacitor array, routed on met1 (commit b16020f)
     - 216.4 x 125.3
     - 27,105
   * - the last tier's pins routed up where they can (commit ebf0cb9)
     - 216.4 x 123.2
     - 26,648
   * - VSS shields and balanced orders between the I and Q paths (commit 9f53140)
     - 218.2 x 133.2
     - 29,059
   * - a shield between the p and n track of every gate pair (design note on the output amplitude with the drawn RF core)
     - 219.8 x 135.7
     - 29,834

Cause
-----

The coupling capacitor array alone (16 units of 22.2 um with a narrow dummy at each end of both rows) takes
204 x 46 um, and its two buses another 2 x 8 um of height over the full width. The Gm pair row is 216 um long and
sets the width. Every tier routes on one met3 track a net in a bus below or above it, and the buses take about
half of the height under the array.

Partly fixed
------------

The Gm tails carry bias only, so their row and its met1 bus were moved under the capacitor array, and the
degeneration resistors joined the last tier. Their nets rise in the field right of the array, whose met3 pads
keep 1.34 um from the capm (capm.11 in Magic). The first try put the field 1.5 um from the array and stacked the
met1 vias under met3 pads as wide as a met3 track, which failed capm.2b_a, capm.11, m3.2 and m3.6. The field
now starts 2.0 um from the array, and the stacks use upright met3 pads of 0.36 x 0.72 um.

In the last tier the multiplexer gates and the contacts of the small devices now go up to the bus above the
mixer, which removed the bus under the carrier lines. The core is left at 26,648 um2, which puts the transmitter
near 0.106 mm2. The Gm pair row and the multiplexer carry signals, so they were not put under the plates (the
bottom plates carry the shaper outputs). The last tier (mixer, multiplexer and the small devices, with two buses
and the carrier lines) is about 50 um high and is the next place to save, for example with tracks on met1 and
met3 together as in the shaper core.

The shields and balanced track orders that keep the I and Q paths apart (see the note on the coupling between
the paths) added ten tracks and the field's empty slots (29,059 um2), and the shields between the p and n gate tracks
that keep V2's load down four more tracks and two slots (29,834 um2).
