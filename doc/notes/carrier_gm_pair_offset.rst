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
