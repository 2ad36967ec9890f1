False crossover from the loop-break inductor
============================================

With a 1 GH inductor in the break, the common-mode loop of the second integrator showed a 0 dB crossing near 7 to 13 kHz and a margin of -353 deg at ff_hot, and the two identical paths gave different results. The inductor resonates with the 0.43 pF common-mode load on V2 near 7.7 kHz, where it no longer isolates the driven side from the returned side. The break now uses a 1 TH inductor, the sweep starts at 1 kHz, and the margin is taken at the last falling 0 dB crossing.
