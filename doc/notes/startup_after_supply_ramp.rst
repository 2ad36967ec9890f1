Slower start-up after a supply ramp
===================================

With VDDA and VDDD ramped from zero over 2 us and ENABLE raised about 1 us after the supplies reached 1.8 V, the bias and common-mode nodes took 2.10 tone periods to settle at tt in the wide range, against 1.21 in the startup bench, which starts from the operating point with ENABLE low. The clamp, run and READY sequence was unchanged (clamp opened at 3.04 periods, READY rose at 6.04), so the Gm gates were still clamped while VBGM settled. The difference is the power-down state of each path's bias lines. The operating point leaves the mirrors' leakage in the ish diode (0.14 V across it), which holds pbias and pcas about 0.5 V below VDDA and ncas at 0.23 V. A microsecond after the ramp the ish diode holds 0.02 V and the same lines sit at 1.78 V, 1.70 V and 0.07 V, because that leakage takes far longer than the ramp to charge them. From there pbias needs about 0.25 tone periods more to come down, ncas and both common-mode loops start about half a period later, and V2 rises from 0.89 V only at one period after enable. It then overshoots to 1.62 V and kicks VBGM and the clamped gates through the coupling capacitors, and VBGM is last to settle at 2.07 periods. The difference is not fixed, and the startup bench measures the better of the two states. Defining the power-down state of pbias, pcas and ncas with switches on ENABLE, and sizing the start-up from that state, would make both cases alike, and the startup bench would then measure the worse case. While the bias mirrors were drawn as w=2 l=8 units, both cases read 2.89 periods, because the slow mirror gate line dominated (see the note on the bias mirror gate slew). With the first-cut mirrors, doubled CMFB tails and the stiffer VCM divider, the schematic core gave 1.81 periods after a ramp and 1.27 in the startup bench. With the extracted core they read 2.31 and 1.86, so after a supply ramp the start-up misses its two periods again, with the V2 and Gm gate common modes last to settle.
