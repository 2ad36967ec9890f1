Whole-circuit figures with the drawn RF core
============================================

Three clean-clone CI runs give the sideband, the carrier and the mismatch run of tx_wide with the RF core as
schematic (commit 918d178, with estimated wire loads of 20 fF on each mixer input, 30 fF on each output and on the
dump node and 40 fF on each carrier line), with the RF core first extracted (commit 1a840dc) and with the extracted
core after the repair in the design note on the output amplitude with the drawn RF core (commit ec7ce43). The
shaper is the extracted core in all three.

.. list-table::
   :header-rows: 1

   * - Figure
     - RF core schematic (918d178)
     - RF core extracted, first (1a840dc)
     - RF core extracted (ec7ce43)
   * - sideband_wide, tt / ss_cold / ff_hot (dBc)
     - 44.5 / 43.9 / 46.2
     - 48.7 / 50.0 / 50.9
     - 54.7 / 50.1 / 54.6
   * - carrier_feedthrough, tt / ss_cold / ff_hot (dBc)
     - -43.6 / -41.5 / -42.3
     - -43.4 / -39.4 / -41.7
     - -39.9 / -41.0 / -39.0
   * - sideband_mismatch, worst of 8 (dBc)
     - 35.7
     - 40.1
     - 39.8
   * - carrier_feedthrough_mismatch, worst of 8 (dBc)
     - -24.1
     - -18.7 (row missed)
     - -24.2
   * - amplitude, tt / ss_cold / ff_hot (mV)
     - 18.4 / 11.2 / 30.5
     - 11.8 / 7.4 / 19.3 (row missed at ss_cold)
     - 16.4 / 10.7 / 24.7

The eight mismatch draws depend on the order of the devices in the netlist, so each of the three runs draws
another set: the worst draws are not the same devices, and a few dB between the columns of the mismatch rows is
within what one set of eight can move. The nominal sideband rose by 4 to 8 dB with the RF core extracted. The RF core alone reads 53.7 to 55.6 dBc on
its own bench in the same run, above the whole circuit at every corner; the cause of the rise was not traced. The
nominal carrier moved by up to 3.7 dB and stays 19 dB inside its row.
