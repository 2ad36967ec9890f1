KLU stopped tx_wide at tt
=========================

With ``.options klu`` added to the tx_wide deck of commit 7984e0c, the run at tt, nominal, found its operating point only by true gmin stepping, after dynamic gmin stepping had failed. It then spent 16,728 points on the first 0.6 us, where ENABLE is low and the carrier is held, against 747 on the default solver, and took 3.30 million Newton iterations in all against 0.66 million. At 6.65 us, in the second record, it stopped with a time step too small (1.25e-21 s, cause unrecorded) after 44.9 minutes of CPU. The default solver ran the same deck beside it to the end in 15.5 minutes.

The cause is the power-down state. With ENABLE low, ncas, pcas, pbias and the OTA tails are set only by leakage, so the matrix is close to singular. Short runs of 30 ns at ss_cold and ff_hot show the same in power-down: KLU took 46 and 51 Newton iterations a point and ten times the points, against 19 a point on the default solver at ss_cold. Where the stop at 6.65 us comes from was not traced.

tx_wide stays on the default solver. KLU is to be tried again once every node has a defined level with ENABLE low, at every corner, and is kept only where it holds at every corner and crossing.
