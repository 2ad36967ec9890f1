Bias power above its 0.05 mW budget
===================================

The bias block draws 0.065 mW at tt in the wide range, against a budget of 0.05 mW. The reference currents it sources from VDDA (two ish, two isq and two igm) already add up to 28 uA, or 0.050 mW, before the PMOS reference branch, the VBGM replica and follower (4 uA) and the VCM divider (3 uA). The budget cannot hold with igm at 10 uA and the current tree as planned, so the bias figure in the power budget should move to about 0.07 mW, which still leaves the total well under 1.0 mW.
