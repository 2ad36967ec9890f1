Headroom on the static-carrier bench of the whole modulator
===========================================================

shaper_narrow used to run the baseband chain into two mixer and summer copies, one for each path. Each copy passed only its own path, so its dump node carried no current, and the dump load left that mixer's p-well near VDDA less a PMOS threshold, above the sources of its switches. The forward-biased well lowered the switch threshold. The dump node was not saved, so the forward bias is only estimated from the threshold difference below, at some 0.3 to 0.4 V. On the whole modulator the dump node carries the other path's drain current through its two loads, so the well sits within a few tens of mV of the switch sources, as it does with the carrier running.

Device parameters inside the RF core are not available once it is extracted, so the bench reads the threshold and the saturation voltages from nominal copies of the on switch and of both Gm stages placed after the DUT, every terminal held at the voltage of its DUT node. The copies miss the DUT's own mismatch, which moves a margin by a few mV in a draw and by nothing in the nominal runs below.

Nominal runs, old bench on commit b90194c against the bench of commit 1b08644, both with the RF core schematic (narrow range, wide range in parentheses):

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt, old
     - tt, new
     - ss_cold, old
     - ss_cold, new
     - ff_hot, old
     - ff_hot, new
   * - switch drive, mean
     - 465 (468)
     - 340 (341)
     - 498 (498)
     - 354 (354)
     - 328 (335)
     - 253 (256)
   * - switch drive, lowest
     - 360 (383)
     - 245 (264)
     - 442 (443)
     - 307 (307)
     - 184 (234)
     - 94 (139)
   * - mixer drop
     - 31 (31)
     - 41 (41)
     - 20 (20)
     - 26 (26)
     - 64 (62)
     - 84 (82)
   * - summer VSG
     - 843 (844)
     - 847 (848)
     - 928 (928)
     - 928 (928)
     - 748 (752)
     - 778 (781)
   * - Gm drain
     - 914 (913)
     - 899 (898)
     - 647 (647)
     - 639 (640)
     - 1158 (1155)
     - 1106 (1105)
   * - pair margin
     - 266 (277)
     - 247 (258)
     - 216 (216)
     - 209 (208)
     - 381 (402)
     - 304 (330)

The switch threshold read 0.38 V on the old bench and 0.51 V on the new one at tt (VDDD less V(OUTP) less the drive), and the higher threshold accounts for the lower drive and the larger mixer drop at every corner. At ff_hot the summer's VSG is also 30 mV higher. The likely cause, not probed, is that the old forward-biased well junctions, leakiest when hot, took part of the drain current past the summer loads, which now carry all of it. The Gm drain follows the output less the mixer and mux drops, so the pair margin falls by up to 77 mV at ff_hot and still leaves 304 mV. Cascode and tail margins and the mux drop moved by less than 1 mV.

The new figures are the circuit's. The mean switch drive at ff_hot, 253 mV, still meets the 0.2 V of the design target, but the lowest value in the narrow range, with the tone on OUTP, is 94 mV. This was not changed here, because the summer and switch sizing belong to the RF core.
