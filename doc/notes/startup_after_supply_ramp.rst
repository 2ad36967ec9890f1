Slower start-up after a supply ramp
===================================

With VDDA and VDDD ramped from zero over 2 us and ENABLE raised about 1 us after the supplies reached 1.8 V, the bias and common-mode nodes took 2.10 tone periods to settle at tt in the wide range, against 1.21 in the startup bench, which starts from the operating point with ENABLE low. The clamp, run and READY sequence was unchanged (clamp opened at 3.04 periods, READY rose at 6.04), so the Gm gates were still clamped while VBGM settled. The difference is the power-down state of each path's bias lines. The operating point leaves a few hundred picoamperes of leakage in the ish diode, which holds pbias and pcas about 0.5 V below VDDA and ncas at 0.23 V. A microsecond after the ramp the same lines sit at 1.78 V, 1.70 V and 0.07 V, because that leakage takes far longer than the ramp to charge them. From there pbias needs about 0.25 tone periods more to come down, ncas and both common-mode loops start about half a period later, and V2 rises from 0.89 V only at one period after enable. It then overshoots to 1.62 V and kicks VBGM and the clamped gates through the coupling capacitors, and VBGM is last to settle at 2.07 periods. This is not fixed. The startup bench measures the better of the two states. Defining the power-down state of pbias, pcas and ncas with switches on ENABLE, and sizing the start-up from that state, would make both cases alike, and the startup bench would then measure the worse case.
