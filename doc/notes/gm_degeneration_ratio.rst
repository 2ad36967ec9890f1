Gm degeneration below the planned gm*R of 1
===========================================

With G near 0.43 mS from the shaper output, the Gm stage reaches gm*R of only about 0.44 per side instead of the planned 1. The 1 pF coupling capacitor and the gate capacitance of the pair divide the input to about 83 percent at the gate, and the lvt pair reaches only about 1.5 mS at 80 uA, while gm*R = 1 with that division would need about 2.1 mS. The degeneration was set for the gain (300 ohm a side), and HD3 at the drain is still -50 dBc at tt and -47 dBc at ss_cold.
