Gm tail cascode at the ss_hot crossing
======================================

At the ss_hot crossing (ss, 1.62 V, 85 C, resistors and capacitors high) shaper_narrow printed a Gm tail cascode
margin of -15.6 mV (VDS minus VDSAT of the I stage's xmc) and a pair margin of 63.8 mV, on the netlist of commit
918d178. The cascode therefore leaves saturation there, although every row at that crossing is met. The same
figure reads 52.2 mV at ss_cold in the CI run of that commit. The margin was not printed at ss_hot before, so
whether the longer Gm pair (l=0.7, with its higher VGS) moved it is not known. It is not fixed.
