Static-carrier records after a turn of the carrier
==================================================

The static-carrier benches run the whole modulator, so one carrier state passes one path to the outputs. The carrier is held with LO0 high for the I record, then turned to LO90 for the Q record, then back to LO0 for a second I record, and the Q/I ratio is taken against the mean of the two I records.

The first version started each record a tenth of a tone period after the turn before it. shaper_narrow in the wide range at tt (working copy on top of commit 4507f81, RF core schematic) then read 42.6 dB of suppression against 45.8 dB on the bench of commit b90194c, with a gain error of 1.47% against 1.03%, and the two I records, 2.4 periods apart, differed by 1.42% in amplitude. The same deck with the carrier never turned showed only 0.19% between the same two windows. A turn moves one path's drains between the outputs and dump. With the drains on dump that path's differential drain swing vanishes, and with it the Miller current through the Gm pair's gate-drain capacitance, so its gate and shaper output rise by about 1.2% (V2 of the I path read 42.25 mV against 41.73 mV without the turn). The shaper then takes time to settle after each turn.

A run with the carrier turned for four periods gave the settling. The Q current read 0.8% high a tenth of a period after the turn and came within 0.02% of its later value after about 1.4 periods, and the I current recovered in the same time after the return. Every record now starts two tone periods after the turn before it. With that, the same wide-range run read 45.4 dB against the old 45.8 dB.
