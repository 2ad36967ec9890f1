Mismatch run far below its row
==============================

The eight fixed-seed mismatch samples of tx_wide at tt gave an unwanted sideband of 14.0 to 36.5 dBc, against 26 dBc for the worst sample, while the nominal run gives 70.5 dBc. The likely cause, read from the model cards but not yet tested, is that the kit scales each device's mismatch by 1/sqrt(l*w*mult), where mult is a subcircuit parameter that the instance multiplier m= leaves at 1. Every device written with m= (the Gm pairs at m=40, the mirrors in bias, the shaper's reference diodes) would then draw the mismatch of a single finger, several times too large, and share that one draw across its copies. The fix is still open: the matched devices must be repeated as instances or given mult= with m=, and the run repeated before the I/Q budget of the plan can be judged.
