Static-carrier records and the settling after READY
===================================================

With two periods of settling after each turn of the carrier, the first I record of shaper_narrow still started a tenth of a period after READY, as the record of the bench of commit b90194c did. In the narrow range at tt (working copy on top of commit 4507f81, RF core schematic) it read 60.9 dB of suppression against 67.7 dB on the old bench, with a gain error of 0.165% against 0.080% and a phase error of 0.041 degrees against -0.011 degrees.

The chain's amplitude is still settling over the first two periods after READY. The I record before the turn read 0.17% below the one after it, and the change is not linear in time, so the mean of the two I records does not match the time of the Q record. Q against the later I record alone gave 0.080% and 0.022 degrees, close to the old bench. A run with the carrier turned for four periods, from one period after READY, held the Q current within 0.01% from one to three periods after the turn and the I current within 0.01% from two to four periods after the return.

The carrier now turns three tone periods after READY in both static-carrier decks, so the first I record starts two periods after READY. The fit deck's records therefore sit later than the records of tx_wide. In the wide range the I phase moved by 0.11 degrees over the first 2.4 periods after READY and by less than 0.02 degrees after that, and the old bench, whose one record fell in that drift, read the same Q/I gain error as the settled records here, so both paths move together and the Q/I ratio does not see it.
