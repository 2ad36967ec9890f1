Mismatch run far below its row
==============================

The first eight fixed-seed samples of tx_wide at tt gave an unwanted sideband of 14.0 to 36.5 dBc against 26 dBc. The cause was in the netlists, not in the circuit. The PDK scales each device's threshold spread by 1/sqrt(l*w*mult), and an instance's m= leaves mult at 1, so every device written with m=N drew the spread of a single finger and shared it across all N fingers. Every kit device with m=N now carries mult=N as well.

The pair-offset testbench in ``benches/blocks`` shows the difference on one Gm input pair (nfet_01v8_lvt, w=2.4 l=0.35, 40 fingers, 20 uA a side), run as ``signoff sim benches/blocks/blocks.toml pair_offset --corner tt --samples 8``:

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - Sigma
   * - m=40 alone (mV)
     - -15.25
     - -11.82
     - -12.62
     - -2.30
     - 15.57
     - 0.04
     - 3.57
     - -1.98
     - 10.1
   * - m=40 mult=40 (mV)
     - -1.58
     - 0.37
     - -0.16
     - 1.74
     - 0.78
     - 0.48
     - -0.48
     - -0.28
     - 0.98

With the spread modelled right, the baseband chain in the wide range (``shaper_narrow`` at range 1, carrier static, same eight seeds) still showed 9.0% and 3.8 deg of I/Q gain and phase spread, against a budget of 1.7% and 1.0 deg. Switching the mismatch off one group of devices at a time (mult raised a million times in a scratch copy) located it. The bias block's PMOS mirror units (w=1 l=1, 0.5 uA each, near weak inversion) set most of the phase, and the square-wave steer mirror (3 of 12 units of w=1 l=4 at 0.17 uA each, deep in weak inversion) most of the gain. The Gm tail mirror and the shaper's own bias diode (ish) came next.

The mirrors were resized for I/Q matching without changing any current: the bias units are now w=2 l=8, the steer is one w=2 l=20 unit against a four-unit diode in strong inversion, the ish diode and every device that mirrors it in the OTAs are l=8, and the Gm tail and its reference are l=2. The spread fell to 2.3% and 1.2 deg (``iq_gain_sigma_wide`` and ``iq_phase_sigma_wide``), and the worst of the eight draws rose from 21.3 to 31.7 dB of image rejection at the Gm drains. The remaining spread is shared by the bias mirrors, the OTA tails and the Gm tail with no single device group above 1.3%, so the budget needs more area or current in all of them.
