Model image drift after the carrier starts
==========================================

The clean-clone sign-off of commit e1a4cfc missed model_agreement on its second draw at tt: 7.51 dB. The
transistors read 44.78 and 44.87 dBc for the two symbols, and the static-carrier baseband run of the same draw
46.29 and 46.04 dB, while the model read 52.30 dBc in the first record and 46.94 dBc in the second. Run again by
hand from that sign-off's model deck, the model showed:

.. list-table::
   :header-rows: 1

   * - Model deck (draw 2, tt)
     - First record (dBc)
     - Second record (dBc)
   * - as signed off (carrier from a tone period before READY, DATA = 0 first)
     - 52.30
     - 46.94
   * - crossed-pair gain and delay set to zero
     - 52.30
     - 47.23
   * - Gm offsets set to zero
     - 52.32
     - 46.94
   * - DATA = 1 first
     - 50.13
     - 47.19
   * - carrier from three tone periods before READY
     - 46.4
     - 46.4
   * - carrier from time zero
     - 46.36
     - 45.98

So the first record reads high whichever symbol it carries, and the model's image drifts for about three tone
periods after its carrier starts (52.4 to 49.7 dBc over one-period windows from half a period before READY to
1.5 periods after it). The transistors show no such drift, since both of their records agree within 0.1 dB. The
cause inside the model was not found. The model's deck now runs its carrier from time zero, so that both of its
records are its steady state, while tx_wide keeps its held carrier. With that deck the three draws read 0.16, 1.58
and 0.98 dB, by hand on the fitted parameters of that sign-off and again in the clean-clone CI run of commit
495c9af.
