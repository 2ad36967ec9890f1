Shaper OTAs unbiased for two tone periods after enable
======================================================

In the startup bench the first integrator's common mode sat near 0.80 V and then fell to 0.13 V about two tone periods after enable, which dragged V2, VCM and VBGM with it. The PMOS source gate line (pbias) rests about 0.5 V below VDDA in power-down, with the sources off, and a single 0.4 uA diode unit had to slew it past 1 pF of gate capacitance, so the folding nodes stayed at ground until about 2 tone periods. The NMOS cascode gate follows pbias through its mirror and lagged further, so the outputs were pushed up when the sources came on. The pbias diode now runs 8 units and the NMOS cascode diode 4 units, which brings both lines in within about 0.3 tone periods of ish at a cost of 8 uA.
