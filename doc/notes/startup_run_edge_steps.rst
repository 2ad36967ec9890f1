Common-mode steps at the clamp opening
======================================

Once the startup bench judged each node against its value at READY, rather than against a value taken just before the clamp opened, the wide range read 3.06 tone periods at tt, ss_cold and ff_hot (uncommitted first cut of commit 96012d9, with the power-down keep-alive in place). Three nodes moved when run rose at 3.04 periods.

The V1 common mode fell by 13 mV at tt (1% of it is 10.6 mV). While run was low, the steer drew its quarter of isq from VDDA through the idle switch, and once run rose it drew the same current from V1p or V1n. The weak common-mode loop of the first OTA holds V1 with about 26 kohm, so the extra half microampere moved its level. Two half-size sinks, each with its own switch on runb, now draw the same current from both V1 nodes while run is low. Each has its own sink, because one sink shared by both switches shorts V1 through them, and the biquad loop then loses its DC feedback and V2 integrates the second OTA's offset. The idle switch to VDDA stays, because without it the steer node sat at ground and dumped its charge into V1 at the first run edge (28 mV, 0.2 tone periods).

With the idle sinks switched off at the run edge, their drains fell to ground and the change of channel charge kicked isq by 8.7 mV at ff_hot (band 7.3 mV), 0.3 tone periods after the edge. Two more switches on run now hold those drains from VDDA, so the idle sinks never leave saturation. They draw 0.5 uA a path in the running state.

VBGM took a kick of up to 80 mV from the clamp switch edges, which its 2 uA follower could not answer within the band. A 2.6 pF MOS capacitor on VBGM in the bias block holds it within 1%.

With these changes the bench read 1.20, 1.25 and 1.11 tone periods in the wide range at tt, ss_cold and ff_hot (commit 96012d9).
