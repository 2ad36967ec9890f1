Model fit from the static-carrier run of the whole modulator
============================================================

The model's parameters now come from baseband_fit on mudtone_tx, so each draw is the same device list as the same draw of tx_wide. The drain-current harmonics, the common-mode 2fm term and the mean drain current come from the currents that the mixer passes to the outputs (a nominal copy of one summer load per output, held at that output's VSG, plus the load capacitor's current). I is recorded with LO0 high before and after a turn of the carrier to LO90, Q during the turn, and sel swaps while Q is on the outputs. The summer's conductance is the I tone current against the tone it makes on OUTP, and its threshold is the VSG left at the mean drain current.

The first version turned the carrier once in each mux state and took the crossed Q record more than three periods after the swap. On draw 2 at tt (model_agreement through signoff, RF core schematic, working copy on top of commit 4507f81) it gave a sideband error of 1.68 dB, against 1.83 dB for the same draw in the CI run of commit 918d178. Its crossed state read 0.002% and -0.003 degrees against the straight one, where the old bench had read 0.057% and 0.135 degrees. The deck now keeps Q on the outputs through the swap and takes its two records about the swap as tx_wide does, two periods ending at the swap and two from sixteen carrier periods after it. The crossed state still read 0.003% and -0.004 degrees, so the Q path's response to the swap is not what the old bench saw. The old figure most likely came from its separate mixer copies, whose wells sat above their switch sources, and was not traced further. With this fit, the model against the tx_wide record of the same run of draw 2 gave a sideband error of 1.39 dB (1.39 dB for data 0, 1.24 dB for data 1). Draw 1, run with the same command outside signoff on the header and netlist that signoff wrote for it (bench of commit 1b08644), gave 0.89 dB against 0.16 dB in the CI run. Since commit 4507f81 the RF core expands ahead of the baseband, so a draw number no longer gives the couplers, Gm stages and muxes the values it gave in the CI run, and the two runs of a draw compare different devices.

In a mismatch draw the copies are nominal while the DUT's loads are not, so the current scale of a draw is off by the loads' offset. Draw 2 read a mean drain current of 76.3 uA against 82.2 uA on the old bench and a load conductance of 0.297 mS against 0.337 mS. The model's output voltage follows the ratio of the fitted gm to the conductance, which both carry the same scale, so the sideband does not see it. In the nominal runs of shaper_narrow the tone current agreed with the old bench within 0.3% at tt.

Fitted Q path of draw 2, old bench against the final deck: gm 1544 against 1245 uS, cubic term -39.9 against -16.7, quality factor 1.19 against 1.39, with the fit residual of the Q harmonics at 3.3% against 1.2%. The I path moved by less than 4% in gm and 0.04 in f0/fm.
