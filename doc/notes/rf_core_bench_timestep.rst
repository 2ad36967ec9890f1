RF core bench time step and resampling
======================================

The first RF core bench ran with a 1 ns maximum step and resampled each record at 16 points a carrier period, as tx_wide does. On the schematic core it read 72.5 and 77.6 dBc of sideband suppression at tt (sel low and sel high), 75.7 and 68.3 dBc at ss_cold and 61.7 and 69.3 dBc at ff_hot (commit 7b3957e). These figures were set by the numerics rather than by the circuit.

Two causes were found on the tt and ff_hot records. At 16 points a carrier period the mixer's 15th and 17th harmonics fold onto the image bin. Resampling the same records at 256 points moved the tt figures to 77.4 and 76.6 dBc and the ff_hot ones to 64.4 and 64.7 dBc. The 1 ns step left an error of its own near -66 dBc. With 256 points a carrier period, the tt deck read the following for each maximum step:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - sel low (dBc)
     - sel high (dBc)
     - Run time (s)
   * - 1 ns
     - 77.4
     - 76.6
     - 44
   * - 25 ps
     - 66.1
     - 65.6
     - 66
   * - 10 ps
     - 69.5
     - 68.7
     - 132
   * - 5 ps
     - 68.1
     - 67.6
     - 220

At ff_hot the 10 ps step read 70.1 and 72.1 dBc against 64.4 and 64.7 dBc at 1 ns. The bench now resamples at 256 points a carrier period and runs at a 25 ps maximum step, within 2 dB of the 5 ps figures at the 67 dBc level, so the numerical error sits well below the 45 dBc row. The run times were taken with two or three other simulations on the machine.
