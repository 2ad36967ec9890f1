Carrier of the mismatch draws
=============================

With the swap after the Gm stages, each draw's carrier is the DC that each path stores or makes ahead of the mixer, over its tone. shaper_narrow prints that estimate (``carrier_est_dbc``, the root sum of squares of the I and Q ratios), and it agreed with tx_wide within 0.2 dB at tt on commit d0c66fc (-27.3 against -27.5 dBc) and on commit f3090a1 (-27.6 against -27.8 dBc). The eight fixed-seed draws of commit f3090a1 at tt, wide range, read:

.. list-table::
   :header-rows: 1

   * - Draw
     - nominal
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - I DC / tone (%)
     - 2.3
     - -3.3
     - 0.9
     - 1.8
     - 1.8
     - 4.7
     - 4.0
     - 5.6
     - 3.1
   * - Q DC / tone (%)
     - 3.5
     - 5.8
     - -2.1
     - 4.9
     - 3.8
     - 9.1
     - 3.4
     - 4.1
     - 3.1
   * - Estimate (dBc)
     - -27.6
     - -23.5
     - -33.0
     - -25.7
     - -27.6
     - -19.8
     - -25.7
     - -23.1
     - -27.1

The draws scatter about the nominal term by 2.8% (I) and 3.1% (Q), close to the 3.1% that the Gm pair's 1.2 mV offset sigma gives against the 38.9 mV gate swing at tt. The nominal term, which comes from the clamp release and not from mismatch, adds about 3% to every draw, so draw 5 misses -20 dBc although its own offset would give about -24 dBc alone.

The pair was not enlarged. Its gate is already about a fifth of the coupler's 1 pF (the gate swing is 0.805 of V2 at tt), so twice the area would cost about 13% of the signal at every corner and take the ss_cold output under the amplitude row's 10 mV, since the current-domain mux already costs 14% there. A larger coupling capacitor would load V2 and move the biquads' f0, which sits at the low end of its budget at ss_cold. Removing the nominal term at the clamp release is the larger lever.

The defined power-down state changed the netlist ahead of the mismatch draws, so commit e6623b2 draws eight new
samples. The same estimate reads:

.. list-table::
   :header-rows: 1

   * - Draw
     - nominal
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - I DC / tone (%)
     - 1.8
     - 13.9
     - 10.3
     - 0.4
     - 8.4
     - -0.4
     - -7.8
     - 2.8
     - 0.4
   * - Q DC / tone (%)
     - 2.0
     - -2.5
     - 1.1
     - 1.9
     - -4.3
     - 2.2
     - 1.1
     - 0.1
     - -0.9
   * - Estimate (dBc)
     - -31.6
     - -17.1
     - -19.7
     - -34.3
     - -20.5
     - -32.7
     - -22.1
     - -31.1
     - -40.1

The gate DC is -0.5 to -0.9 mV in every draw and path, so the scatter is the Gm stage's own. A scratch testbench
of one Gm stage with its gates tied, sixteen draws at tt, gave a differential DC of 0.84% of the tail current
(1.3 uA, about 3.7% of the tone at tt) with the kit's degeneration resistors and 0.78% with ideal ones. The pair
sets it, so larger resistors would not help. Draw 1 sits at about three sigma on the I path. Twice the pair area
would lower the sigma by 3 dB, but the amplitude at ss_cold (10.64 mV on this commit) would fall under the
amplitude row's 10 mV.

Longer pair and larger coupler
------------------------------

Commit 021312a doubles the pair's area by its length (w=2.4, l=0.7, m=40, and the VBGM replica finger with it)
and raises each coupling capacitor from 1 pF to 4 pF (four 1 pF units). The kit scales the offset spread by
1/sqrt(w l mult), so the pair's sigma falls by 3 dB. The gate load grows almost with the area, however. Taken
from the gate to V2 ratio of shaper_narrow (tt, nominal, 1 pF coupler), the gate node holds 0.24 pF at l=0.35,
0.36 pF at l=0.7, 0.48 pF at l=1.05 and 0.61 pF at l=1.4. Width costs more for the same area (0.36 pF at
w=3.6 and 0.48 pF at w=4.8, l=0.35), because the overlap and junction parts grow with it. The source follows the
gate only in part (gm R near 0.44), and a body tied to the source moved the ratio by less than 0.003, so
bootstrapping does not help. The longer channel also lowers gm/Id, and the drain tone per volt at the gate falls
by 4% at l=0.7 and 9% at l=1.05.

The coupler passes Cc/(Cc+Cg) of V2 to the gate and loads V2 with the two in series. At 4 pF the ratio rises
from 0.805 to 0.918 while the load on each V2 node rises from 0.21 to 0.34 pF (with its wiring), and V2 falls
by 8%. The gate swing then ends 5% above that of the old pair at tt and 6% above it at ss_cold. The figures below
come from shaper_narrow in the wide range, nominal, on copies of commit 5f009fc with only the pair, its replica
and the coupler changed (the last row on commit 021312a).

.. list-table::
   :header-rows: 1

   * - Pair (w/l)
     - Coupler (pF)
     - Gate / V2, tt
     - Gate swing, tt (mV)
     - Drain tone, tt (uA)
     - Drain tone, ss_cold (uA)
   * - 2.4/0.35
     - 1
     - 0.805
     - 35.6
     - 17.6
     - 9.39
   * - 2.4/0.7
     - 1
     - 0.738
     - 31.2
     - 14.8
     -
   * - 2.4/1.05
     - 1
     - 0.678
     - 27.7
     - 12.5
     -
   * - 2.4/1.4
     - 1
     - 0.623
     - 24.6
     - 10.7
     -
   * - 3.6/0.35
     - 1
     - 0.736
     - 31.1
     - 15.8
     -
   * - 4.8/0.35
     - 1
     - 0.678
     - 27.7
     - 14.3
     -
   * - 2.4/0.7
     - 1.47
     - 0.805
     - 33.6
     - 15.9
     -
   * - 2.4/1.05
     - 1.96
     - 0.804
     - 31.7
     - 14.3
     -
   * - 2.4/0.875
     - 4
     -
     -
     -
     - 9.08
   * - 2.4/0.7
     - 4
     - 0.918
     - 37.4
     - 17.7
     - 9.68

Only the 4 pF coupler holds the drain tone of the old pair. l=0.875 with the same coupler would give about
0.5 dB more on the carrier by the same scaling (not run at tt), at 6% less drain tone at ss_cold.
The eight draws of commit 021312a (shaper_narrow, tt, wide range) read:

.. list-table::
   :header-rows: 1

   * - Draw
     - nominal
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - I DC / tone (%)
     - 0.5
     - 9.1
     - 6.6
     - 0.0
     - 4.1
     - -0.8
     - -6.4
     - 1.4
     - 0.3
   * - Q DC / tone (%)
     - 0.4
     - -2.5
     - 0.2
     - 0.9
     - -4.4
     - 0.6
     - 0.3
     - -1.3
     - -1.7
   * - Estimate (dBc)
     - -43.3
     - -20.5
     - -23.5
     - -40.5
     - -24.4
     - -40.1
     - -24.0
     - -34.6
     - -35.3

The part of each draw's DC that the nominal term does not explain fell to about 0.71 of its old value, close to
the 0.67 that the area and the gate swing predict. The nominal term fell from about 1.8% to 0.5%, because the
clamp switches' charge now lands on four times the capacitance. The Q/I gain sigma of the same draws is 1.58% (1.59% before) and
the phase sigma 0.51 deg (0.57 deg before).

tx_wide on commit 021312a, run with signoff sim at tt (nominal and draw 1) and at ss_cold (nominal), reads:

.. list-table::
   :header-rows: 1

   * - Run
     - Carrier (dBc)
     - Amplitude (mV)
     - Sideband (dBc)
     - spur3 (dBc)
     - Power (mW)
   * - tt, draw 1
     - -20.7 (-17.2 before)
     - 15.2
     - 40.3
     - -32.5
     - 0.702
   * - tt, nominal
     - -43.5 (-31.9 before)
     - 18.0 (18.8 before)
     - 44.5
     - -32.9
     - 0.753
   * - ss_cold, nominal
     - -40.2 (-32.9 before)
     - 10.29 (10.6 before)
     - 45.5
     - -31.8
     - 0.549

Each figure is the worse symbol, and the figures marked before come from the CI run of commit e1a4cfc, whose
netlist is that of commit 5f009fc. The two symbols of draw 1 read -20.9 and -20.7 dBc, and the baseband estimate
(-20.5 dBc) was 0.2 dB pessimistic. The other seven draws were not run in tx_wide, and their estimates lie at
-23.5 dBc or lower. At ss_cold (shaper_narrow, nominal) the pair's margin fell from 186 to 165 mV, the cascode's
rose from 56 to 60 mV, the tail's stayed at 38 mV and the switch drive at 488 mV. The startup bench reads 1.17
and 0.12 tone periods (wide and narrow) at tt, and 1.27 and 0.14 at ss_cold.

The loops bench loads each V2 node with its own estimate (0.43 pF), so its figures do not move. With that
estimate replaced by the real coupler and gate, in a copy of the bench, wide-range f0 at ss_cold fell from 0.734
to 0.716 fm, above the 0.7 fm edge of its budget, and the biquad margin rose from 35.7 to 37.0 deg. In the
narrow range f0 moved from 0.668 to 0.667 fm.

The output amplitude does not follow the drain tone of shaper_narrow, whose mixer switches are static. At
ss_cold the drain tone of commit 021312a is 3.1% above that of the old netlist, while tx_wide lost 3.3%. A copy
of commit 021312a with the old pair (l=0.35) and the 4 pF coupler raised the drain tone by 15.3% and the tx_wide
amplitude by 11.4% (11.85 mV, carrier -40.7 dBc, ss_cold, nominal). Against that copy the longer pair costs 10.6%
of the drain tone and 13.2% of the amplitude, so part of its cost appears only with the carrier running. The
cause was not found. The ss_cold amplitude still meets the amplitude row by 0.29 mV, and it is 2.7 mV under the
plan's 13 mV budget.
