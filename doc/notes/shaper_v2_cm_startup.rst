Slow common mode of V2 while the clamp is closed
================================================

With the bias lines fixed, V2 still took 2.6 tone periods to reach its common mode at ss_cold in the wide range, and VBGM followed it. While the clamp is closed the coupling capacitors tie V2 to VBGM, so the second OTA's common-mode loop drives about 1.3 pF and crossed over near 0.45 MHz, against 1.4 MHz in the loops bench. The controlled part of each sink was raised from a third to five sixths, which gave 31 deg on the V1 loop, so the output gate capacitors were made w=4 l=10 to bring that loop back to 56 deg. The larger gate capacitors lowered f0 by 7% in the wide range, and the fixed capbank unit was reduced to 14.77 um to recentre it.
