Bias mirrors too slow to start within the clamp period
======================================================

With every PMOS mirror device of the bias block drawn as w=2 l=8 units, the startup bench missed its row at tt in the wide range (2.89 tone periods, limit 2), and the figure understated the miss because the nodes were still far from their values at the end of its window. In a run continued to READY, ish_i stayed below 0.02 V for two tone periods after ENABLE, reached only 0.30 V of its 0.71 V when the clamp opened at 3.04 periods, and settled near 5 periods. The V2 common mode reached its level near 5 periods, two periods after the clamp had opened, so it moved the Gm gates by about 0.45 V above VBGM through the coupling capacitors. The mirror gate line vbp carried 60 units of 16 um2, several picofarads, and in power-down it is pulled to VDDA, so the 2 uA reference sink must slew it by about 0.8 V on ENABLE. Before the change, with w=1 l=1 units, the same line carried a sixteenth of that gate area and the bench read 1.21 periods. The mirrors were returned to their first w=1 l=1 units, and the bench then read 1.27 periods at tt. Larger units for matching need a start-up sink on vbp while the clamp is high, and the startup bench should be run after any change to the mirror sizes.
