I/Q figures of the static-carrier bench of the whole modulator
==============================================================

shaper_narrow now runs mudtone_tx with the carrier static and reads I and Q at the outputs, through the same summer loads, in successive carrier states. Before, it sensed the Gm drain currents at the mux outputs with zero-volt sources, each path into its own mixer and summer copy. The current that the mixer passes to an output is the current of a nominal copy of one summer load, held at that output's VSG, plus the current of the load capacitor.

Nominal runs, old bench on commit b90194c against the bench of commit 1b08644, RF core schematic:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Suppression, old (dB)
     - Suppression, new (dB)
     - Gain error, old / new (%)
     - Phase error, old / new (deg)
     - 3fm spur, old / new (dBc)
   * - tt, narrow
     - 67.7
     - 67.6
     - 0.080 / 0.074
     - -0.011 / 0.022
     - -32.7 / -32.6
   * - tt, wide
     - 45.8
     - 46.2
     - 1.026 / 0.983
     - -0.084 / -0.050
     - -33.0 / -32.9
   * - ss_cold, narrow
     - 72.4
     - 65.6
     - 0.035 / 0.102
     - 0.019 / -0.014
     - -31.3 / -31.2
   * - ss_cold, wide
     - 44.2
     - 45.4
     - 1.084 / 1.033
     - -0.335 / -0.170
     - -32.0 / -32.1
   * - ff_hot, narrow
     - 64.3
     - 66.2
     - 0.048 / 0.038
     - 0.064 / 0.052
     - -33.3 / -32.9
   * - ff_hot, wide
     - 46.6
     - 47.0
     - 0.888 / 0.867
     - 0.175 / 0.127
     - -34.7 / -33.5

Above 60 dB the suppression turns on a few hundredths of a percent of gain error. The largest change, 6.8 dB at ss_cold in the narrow range, is a gain error of 0.102% against 0.035%. A run with the carrier turned for six periods at ss_cold held the Q current within 0.004% from two to five periods after the turn, and the two I records differ by 0.036%, so neither the settling after a turn nor the drift explains it. Its cause was not found. Two differences of the benches bear on it: on the old one each path's mixer well sat well above its switch sources (see the note on headroom), and on the new one each path is recorded while the other path's drains are on dump. The phase error at ss_cold in the wide range halved, to -0.17 degrees, and the suppression there rose by 1.2 dB. The 3fm spur moved by at most 1.1 dB (ff_hot, wide range), where the tone current read 2.5% lower than at the mux outputs of the old bench.

Over the eight fixed-seed draws at tt in the wide range the phase error spread 0.653 degrees against 0.662 and the gain error 1.128% against 1.063%. Single draws moved by up to 0.75% of gain error (draw 8, 0.94% against 1.70%) and 0.13 degrees. Commit 4507f81 expands the RF core ahead of the baseband, so the couplers, Gm stages and muxes take other values from the same seed than on the old bench, and draws of the same number are no longer the same devices on both benches. The shaper comes after the same set of devices on both benches, so its draws should be as before, which was not checked.

The carrier estimate (carrier_est_dbc) changed by up to 6 dB in these nominal runs, where the DC at the drains is 0.03 to 0.5% of the tone, tens of nA. Its sign follows the drain currents now, where the old sense sources read them negative. In a mismatch draw the output DC also holds the offset between the DUT's two summer loads, converted by the nominal copies, so the estimate no longer isolates the offset stored ahead of the mixer.

CPU time of one nominal run went from 58 to 74 s on the old bench (ss_cold and ff_hot, and 54 s a draw at tt) to 88 to 129 s, because the run is 16.4 tone periods long against 9.3.
