Common-mode loop of the first integrator nearly unstable
========================================================

The loops bench showed 4 deg of phase margin in the common-mode loop of the OTA that drives V1, with its crossover at 20 MHz. The floating capacitors carry no common-mode charge, so V1 only has its parasitic capacitance to ground, and the poles at the mirror nodes of the common-mode amplifier sit at 30 to 50 MHz. Part of each output sink was made a fixed mirror of nbias, so the loop controls only part of the sink current, and the sense devices were made w=0.5 l=4, which gave 56 deg.
