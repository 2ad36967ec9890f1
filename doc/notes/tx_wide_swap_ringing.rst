Ringing after the symbol swap
=============================

The first two-symbol tx_wide run at tt read 68.8 dBc for the symbol before the swap and 45.5 dBc for the one after it, with the half-integer bins of the second record at -49.7 dBc. The second record started 0.05 tone periods after sel swapped, and the biquad was still ringing. When the mux crosses, each Gm coupling capacitor (1 pF in series with the gate) is moved from one V2 node to the other, and the difference of the two nodes at that instant is charged out of C2. The swap comes on a rising clk_bb edge, where V2 of the Q path is not at its zero crossing but at 15.6 mV of its 52 mV peak, because the biquad lags its square-wave input by about 107 deg rather than 90. The kick decays with the biquad's time constant, 2Q/w0, about 0.3 us.

A static-carrier run of the baseband chain with the same swap (tt, wide range, nominal) gave the image rejection of a two-period window at the Gm drains against its start after the swap:

.. list-table::
   :header-rows: 1

   * - Start after the swap (tone periods)
     - 0.05
     - 0.2
     - 0.5
     - 1.0
     - 1.5
   * - Image rejection (dB)
     - 43.2
     - 47.9
     - 50.7
     - 60.6
     - 69.9

The second record now starts one tone period after the swap, and tx_wide runs 12.1 tone periods. The ringing is real and appears in service after every symbol change: moving the swap to the Q zero crossing, or a break-before-make mux, would remove most of it, and the behavioural model's data record is where its effect on the spectrum will be seen.
