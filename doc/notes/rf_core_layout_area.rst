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

Cause
-----

The coupling capacitor array alone (16 units of 22.2 um with a narrow dummy at each end of both rows) takes
204 x 46 um, and its two buses another 2 x 8 um of height over the full width. The Gm pair row is 216 um long and
sets the width. Every tier routes on one met3 track a net in a bus below or above it, and the buses take about
half of the height under the array.

Not fixed
---------

The core is left at 31,028 um2, which puts the transmitter near 0.111 mm2. Drawing the Gm tails and the pair row
under the capacitor array, with their routing on met1 and met2, would save most of the tier heights, but it was
not tried.
