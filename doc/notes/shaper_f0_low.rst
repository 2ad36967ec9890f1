Shaper natural frequency too low in the first netlist
=====================================================

The first shaper netlist gave f0/fm = 0.67 in the wide range, against 0.85 to 0.9. The input pairs (w=1 l=4 with 3.2 uA tails) gave only 6.2 uS per pair, and each integrator carries about 0.3 pF beyond its 1 pF of MIM from the next-stage load, the load replica and the input gates. The input devices were widened to w=1.5, and the MIM unit halves were trimmed to 15.6 um square after the output gate capacitors were added, which gives f0/fm = 0.869 wide and 0.888 narrow at tt.
