Leading path after the idle steer rows
======================================

The idle steer sinks and the ncas capacitor added two device rows to the shaper core. Since then the extracted core
has a systematic I/Q gain error in the wide range. ``signoff sim signoff/mudtone.toml shaper_narrow --corner tt
--at range=1 --samples 0`` reads the figures below. The narrow range (the same bench at its own range) still reads
67.1 dB, and tx_wide reads 44.6 dBc at tt (commit e6623b2).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Gain error (%)
     - Phase error (deg)
     - Image rejection (dB)
   * - extracted, commit 7984e0c
     - -0.17
     - 0.08
     - 59.1
   * - extracted, commit e6623b2
     - 1.06
     - -0.02
     - 45.5
   * - schematic, commit e6623b2
     - 0.006
     - 0.004
     - 86.7

Cause
-----

The routing channels let the I and Q paths take turns at the tracks nearest the pins, counted from the top channel
(``lead = "iq"[number % 2]`` in the layout script). The two new rows shift that count, so every channel below
them changed its leading path, the last one too. That channel, under the PMOS row with the range switches and
cascodes, carries most of the integrator pins. Capacitance sums from the extracted netlist show every I integrator
node 6 to 14 fF heavier than its Q twin (vi1p +8.3, vi1n +10.6, vi2p +6.7, vi2n +6.2 fF), where commit 7984e0c had
-3 to +6 fF.

Attempts
--------

Eight orders of the leading path over the ten channels were tried in scratch copies of the layout script at
commit e6623b2 (wide range, tt, extracted). Counting from the last row instead of the first balances the
integrator nodes (0.03% gain error) but leaves 0.67 deg of phase, because the OTA folding nodes then differ by
5.4 fF. The best order read 0.50% and -0.20 deg (50.3 dB) and cost 6 dB in the narrow range (61.4 dB). A linear
fit of gain and phase to the three capacitance differences predicted two further orders within 0.1% and 0.05 deg,
and no order that it searched exceeds about 50.4 dB. It also shows about 0.43% and -0.28 deg that no order moves.

None of the orders was committed, so the drawn core keeps the order of commit e6623b2. Its 1.06% (0.09 dB) and
0.02 deg lie inside the systematic I/Q budget of 0.1 dB and 0.8 deg. The rows are met with margin (sideband 44.6
to 45.8 dBc against 30), but the stretch sideband of 40 dBc keeps only 4.6 dB. The remedy is to balance the
folding nodes by how the rows are built, find the order-independent part by extracting with each new device group
moved, and then fix the leading path so that a new row cannot flip it.
