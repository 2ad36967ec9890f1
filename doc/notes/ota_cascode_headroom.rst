Folded-cascode OTA sources and sinks near the triode edge
=========================================================

In the first OTA bias the folding nodes sat at 1.64 to 1.66 V, which left 0.14 to 0.19 V across the PMOS sources, and the NMOS sinks had 0.14 to 0.17 V. The pfet_01v8 threshold is close to 1 V, so the w=1 l=4 diode that sets the PMOS cascode gate left it too high, and the w=0.42 l=8 diode for the NMOS cascode gate gave too little vgs. The PMOS cascode diode is now w=0.42 l=8 and the NMOS one w=0.42 l=20, which gives 0.30 V across the sources and 0.27 V across the sinks at tt, and 0.26 V for both at ss_cold. In the narrow range at ss_cold both fall to about 0.13 V at a quarter of the current.
