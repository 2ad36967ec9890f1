Power-down state not reached a microsecond after a supply ramp
==============================================================

With the keep-alive bias, the startup_ramp bench (supplies ramped from zero over 2 us, ENABLE raised about 1 us after they settle) read 2.31 tone periods at tt in the wide range, against 1.20 in the startup bench, which starts from the operating point with ENABLE low (netlist of commit 3a803e0 without its ncas capacitor). The keep-alive sources deliver about 0.1 uA each, and the shared ish line carries about 4.5 pF of gates, so the power-down levels take several microseconds to form after a ramp. When ENABLE rose, V1 sat at 0.37 V and V2 at 0.76 V against about 1.12 V in the settled power-down state, and pcas sat 0.4 V high. V2's common mode reached its level near 1.9 tone periods and pushed the clamped Gm gates, and with them VBGM, up through the coupling capacitors. Only the 2 uA sink of the VBGM follower brings VBGM back down, which it did at 2.31 periods. Every other node settled within 1.92 periods. On commit 551a493 the same run read 2.34 periods, with the same nodes last.

This is not fixed. The keep-alive current would have to be about half the running current to set up the power-down state within a microsecond, which is no power-down. A VBGM follower that can sink as well as source, or a start-up current that charges the bias lines only while they are far from their levels, would each answer it without raising the power-down current.
