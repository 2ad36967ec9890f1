Mixer switch length
===================

At minimum length (l=0.15) the nfet_01v8_lvt model showed a threshold of 0.62 V at tt and 0.69 V at ss_cold, so the mixer switches would have had little more than 0.1 V of drive below a summer output near VDDA - 0.73 V. The device's threshold falls with length (0.52 V at l=0.5, 0.48 V at l=1 at tt). The switches use l=0.5, which gives 0.50 V in operation at tt with the small forward bias of the p-well at dump.
