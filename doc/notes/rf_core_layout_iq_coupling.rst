Coupling between the I and Q paths in the RF core layout
========================================================

The drawn RF core at commit 989fa11 read 30.2 dBc of sideband rejection at tt on its own testbench (rf_core),
30.4 dBc at ss_cold and 29.8 dBc at ff_hot, which misses the plan's 45 dBc and, at ff_hot, the specification's
30 dBc. The schematic core reads 65.6 dBc at tt. The whole modulator (tx_wide at tt) fell from 44.5 to 28.1 dBc
with the extracted core.

Cause
-----

Runs at tt that kept only the extracted capacitors touching one group of nets showed that the input and gate
nets alone (vi2p, vi2n, vq2p, vq2n, gip, gin, gqp, gqn) cause the miss (29.9 dBc). The shaper drives each input
through about 2.2 pF of output capacitance, so some tens of fF from an I net to a Q net give about a percent of
crosstalk between the paths. Only the differential part reaches the sideband, which is
C(Ip, Qp) + C(In, Qn) - C(Ip, Qn) - C(In, Qp) for each group. At commit 989fa11 it came from three places:

- The coupler units were drawn I+ Q+ Q- I-, so every I+ unit lay beside a Q+ unit and every I- unit beside a
  Q- unit (vi2p to vq2p 32.9 fF, vi2n to vq2n 32.8 fF), and only the I units touched the end dummies.
- The tracks under the Gm pairs ran gin beside gqn (43.4 fF) and gqp beside xgm_i.sp (20.0 fF), and the two
  paths' sources also lay side by side.
- The field risers were in name order, so gip lay beside gqn and vi2p beside vq2n. Under the resistors the
  sources were ordered by pin position (xgm_i.sp beside xgm_q.sp, xgm_q.sn beside xgm_i.sn).

Fix
---

No schematic or device size was changed. The coupler units are now drawn in the rows I+ Q+ I- Q- I- Q- I+ Q+
and Q- I+ Q+ Q+ I- Q- I+ I-. Every I unit has as many Q+ as Q- neighbours, along the rows and between them,
and every net has exactly one unit beside a dummy. The buses by the array and under the Gm pairs put each
pair between VSS shields, and all of their tracks are as long as the longest. Under the Gm pairs the stubs of
the gates and of the sources run on to the last track of their group, as the drain stubs already did. The field
risers are drawn vi2p vi2n gip gin, an empty slot, the VSS riser, an empty slot, then gqn gqp vq2n vq2p, so each
path's pair faces the other only across the ground riser. The tracks under the resistors are VSS, the I
sources, both tails, the Q sources in mirror order and VSS, and the gate tracks over the last tier are two
shielded pairs.

``make rf-caps`` prints the figures below from build/extracted/rf_core.spice. Ground is every net that holds
still during a symbol (the supplies, sel, selb, en, the bias lines and the clamp controls).

.. list-table::
   :header-rows: 1

   * - Group
     - Differential I/Q, 989fa11 (fF)
     - Differential I/Q, 9f53140 (fF)
     - Largest I/Q, 9f53140 (fF)
     - I minus Q to ground, 9f53140 (fF)
     - p minus n to ground, 9f53140 (fF)
   * - inputs
     - 59.3
     - 0.0
     - 3.8
     - 1.9
     - 4.0
   * - gates
     - 60.2
     - 1.9
     - 6.9
     - 2.1
     - 4.6
   * - Gm sources
     - 21.3
     - -1.0
     - 4.5
     - 2.9
     - 7.2
   * - Gm drains
     - 1.0
     - 1.0
     - 3.2
     - 4.3
     - 7.2
   * - mixer inputs
     - 0.3
     - 0.3
     - 1.1
     - 6.4
     - 5.4

The first change (commit b5fe70b) reordered the units and the buses by the array and under the Gm pairs, and
left three empty slots between the field risers of the two paths. It brought the inputs to 1.5 fF but left
6.4 fF on the gates and 8.2 fF on the sources, because the gin and gqn risers still faced each other across the
gap and the sources under the resistors were still ordered by pin position. Commit 9f53140 is the fix above.

.. list-table::
   :header-rows: 1

   * - Commit
     - tt (dBc)
     - ss_cold (dBc)
     - ff_hot (dBc)
   * - 989fa11
     - 30.2
     - 30.4
     - 29.8
   * - b5fe70b
     - 48.7
     - 47.9
     - not run
   * - 9f53140
     - 57.6
     - 55.0
     - 56.9

The extracted core now reads about the same as the extracted core with every parasitic capacitor removed
(56.9 dBc at tt). The core grew from 216.4 x 123.2 um (26,648 um2) to 218.2 x 133.2 um (29,059 um2), mostly
from the shield tracks. The two tails still lie side by side under the resistors and in the field (33.6 fF),
which only joins the two paths' common modes, and they differ by 21 fF to ground.
