Narrow-range start-up at the ff_hot_rc_high crossing
====================================================

At the ff_hot_rc_high crossing (ff, 1.98 V, 85 C, resistors and capacitors high) the narrow-range startup bench
read 3.006 tone periods against the row's 2, on the netlist of commit 918d178. Every node but one had settled by
0.11 periods. The I path's V1 common mode sat at 1.204 V while the shaper was held, stepped to 1.2124 V when the
clamp opened and run rose at three tone periods, and was back near its running level of about 1.200 V within
0.01 periods. Against its value at READY (1.1998 V) the 1% band reaches 1.2118 V, so the step left it by 0.5 mV
(traced from a rerun of the bench's own deck with V1's common mode written out). The same bench read 0.244
periods there on commit cb16c9f.

This is not fixed. The step comes from the release itself, not from a slow node, and its cause in the shaper's
release was not traced further.
