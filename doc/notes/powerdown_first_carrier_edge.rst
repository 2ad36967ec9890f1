DUMP overshoot at the first carrier edge in power-down
======================================================

With ENABLE low and the carrier started at time zero, the summer's hold keeps OUTP, OUTN and DUMP at VDDA on average (DUMP within 0.2 mV), against 2.07 V on average at VDDA = 1.8 V before the hold. The highest excursion is still 311 mV at tt and 350 mV at ff_hot, on DUMP, at the first rising edge of LO0. Before that edge every phase is low. Each later LO0 edge comes with the falling edge of LO270, which probably cancels most of its charge injection into DUMP, while the first has nothing to cancel it and the 1 um hold switch is too slow to remove the charge within the edge. Over the last 80 carrier periods of the run, DUMP peaks at 74 mV at tt and 87 mV at ff_hot above VDDA, which is well short of forward-biasing the p-well junction. It is not fixed. A wider hold switch on DUMP, or a carrier that starts with one phase already high, would lower it.
