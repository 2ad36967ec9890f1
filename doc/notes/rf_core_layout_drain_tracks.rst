Gm drain and mixer input tracks in the RF core
==============================================

The four Gm drains (mip, min, mqp, mqn) run on met3 tracks under the Gm pair row, which also carries the gates
and the degeneration nodes of both paths. The capacitances below are the sums over every coupling capacitor of
each net in build/extracted/rf_core.spice, printed by ``make rf-caps``. The track order under the pair row was
changed twice.

.. list-table::
   :header-rows: 1

   * - Track order
     - mip (fF)
     - min (fF)
     - mqp (fF)
     - mqn (fF)
     - I pair minus Q pair (fF)
   * - by mean pin position (working tree before commit 121db1e)
     - 138.0
     - 129.1
     - 120.5
     - 120.1
     - 26.5
   * - I nets, VSS, Q nets in mirror order (same working tree)
     - 117.7
     - 126.0
     - 131.9
     - 126.1
     - -14.3
   * - gates, sources, then each drain pair between VSS tracks (commit 121db1e)
     - 140.2
     - 135.3
     - 135.5
     - 128.6
     - 11.3
   * - the same, with the Gm tails under the capacitor array (commit b16020f)
     - 138.4
     - 133.4
     - 133.1
     - 126.4
     - 12.2
   * - the same, with the last tier's bus ordered as below (commit ebf0cb9)
     - 154.0
     - 144.1
     - 147.3
     - 139.5
     - 11.3

Cause
-----

With the tracks ordered by pin position, min lay beside gip (20.2 fF from the drain to the other gate of its own
pair) while mqp and gqp had no such neighbour. The mirror order evened the neighbours but put min beside mqn
(18.1 fF between the I and Q drains), and every stub that runs to a far track crosses the near ones, so the
Q gate stubs crossed the I drains and not the other way round.

Fix
---

The gates take the tracks nearest the row, the sources the next ones, and each path's drain pair lies between
VSS tracks. Every drain stub runs on to the last track, so that each drain crosses every track of the bus. The
coupling between the I and Q drains fell to 2.9 fF (mip to mqp) and 4.4 fF (min to mqn) at commit 121db1e.
The remaining 11 to 12 fF comes mostly from the drain tracks of the I path being longer on their way to the
risers (22.4 fF from mip to min against 17.1 fF from mqp to mqn). No bench has run on the extracted RF core yet,
so the effect on the sideband is not measured.

Mixer inputs
------------

The mixer inputs (dip, din, dqp, dqn) and the Gm drains also share the bus over the last tier (mixer,
multiplexer and the small devices). There the order by pin position put dip beside dqp and din beside dqn. The
differential coupling between the paths, C(dip, dqp) + C(din, dqn) - C(dip, dqn) - C(din, dqp), read 23.0 fF at
commit b16020f, and 3.7 fF for the Gm drains. At commit ebf0cb9 the bus takes the mixer inputs nearest the
rows, then the drains, each path's pair between VSS tracks, and the stubs of each kind run on to the last track
of that kind. The differential coupling is now 0.3 fF for the mixer inputs and 1.0 fF for the drains. The total
capacitances of the mixer inputs are 63.7, 66.8, 69.0 and 69.0 fF (dip, din, dqp, dqn), so the I pair is 7.5 fF
lighter than the Q pair, against 0.6 fF at commit b16020f. ``make rf-caps`` prints all of these figures.
