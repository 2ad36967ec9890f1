Power-down state not reached a microsecond after a supply ramp
==============================================================

With the keep-alive bias, the startup_ramp bench (supplies ramped from zero over 2 us, ENABLE raised about 1 us after they settle) read 2.31 tone periods at tt in the wide range on the netlist of commit 3a803e0 without its ncas capacitor, 2.34 on commit 551a493 and 2.28 on commit 5f009fc, against 1.18 in the startup bench, which starts from the operating point with ENABLE low. The keep-alive sources deliver about 0.1 uA each, and the shared ish line carries about 4.5 pF of gates, so the power-down levels take several microseconds to form after a ramp. On commit 5f009fc, when ENABLE rose, ish sat at 0.34 V against 0.51 V in the settled power-down state, pbias at 1.59 V against 0.91 V, ncas at 0.23 to 0.29 V against 0.61 V, V1's common mode at 0.38 V and V2's at 0.77 V against about 1.12 V. V2's common mode itself settled only at 2.28 periods, and it pushed the clamped Gm gates, and with them VBGM, up through the coupling capacitors, which the 2 uA sink of the VBGM follower brought back at 2.28 periods too.

A VBGM follower that can sink as well as source would not have been enough on that netlist, because V2's common mode was as late as VBGM. The lines themselves had to be formed before ENABLE.

Supply-up boost
---------------

The bias block now gives ish and isq their wide-range current for a few microseconds after the supplies rise. A long PMOS source on vbk (w=1 l=8, a few tens of nA) charges a MOS capacitor of about 0.85 pF (por) from the moment VDDA rises. Until por passes a long inverter, a second inverter holds the gate of a PMOS switch at ground, and the switch feeds four copies of the wide-range mirror outputs (4 units each, on the keep-alive gate line kg) into ish_i, ish_q, isq_i and isq_q. ENABLE high pulls kg to VDDA and turns the copies off, so the boost never acts in run. Once por has reached VDDA, its source carries no current, both inverters rest at the rails and the switch is off, so the power-down draw is unchanged. Because the line currents are the running ones, pbias, pcas, ncas and both common-mode loops form near their running levels within the boost, and a release during the boost starts as quickly as one from the settled power-down state.

At tt, with the supplies ramped from zero at time zero, the switch turns off 7.56 us after the ramp starts, and por is at 0.34 V when ENABLE rises at 3.07 us (hand run of the startup_ramp deck written by the run of commit 4a72e8d below, with ENABLE moved to 18.45 us and por and the switch gate saved). VDDA peaks at 91 uA at 1.86 us, during the ramp. Just before that late ENABLE it draws 15.15 uA, 0.05 uA above the settled power-down draw, while por is still approaching VDDA (1.31 V).

Results
-------

Every run below is ``signoff sim`` with the extracted core. startup_ramp is no bench of the sign-off configuration, so tt ran from the crossings configuration and ss_cold and ff_hot from a copy of the sign-off configuration with the startup_ramp bench added, which is not committed. At ss_cold the ramp starts from 0.4 V, because the operating point at zero supplies does not solve there (see the note on the supply-ramp operating point at ss_cold). The ss_cold run of commit 5f009fc used the bench of commit 59c634e without its ``.ic`` line, since that netlist has no timer, and its ff_hot and narrow tt runs ran in an export of that commit.

==============================  ======================  ======================
startup_ramp (tone periods)     commit 5f009fc          commit 4a72e8d
==============================  ======================  ======================
tt, wide                        2.281                   0.827
ss_cold, wide (from 0.4 V)      2.087                   0.948
ff_hot, wide                    1.988                   0.732
tt, narrow                      0.122                   0.122
==============================  ======================  ======================

On commit 4a72e8d at tt the last nodes are V1's common mode (0.83 periods) and ncas (0.81), and VBGM sits 6.5 mV above its final value at ENABLE, inside its 1% band. In the narrow range ENABLE rises 61 us after the ramp, long after the boost, from the settled power-down state.

ENABLE raised later at tt gave 1.12 tone periods at 8.60 us, 1 us after the switch turned off, and 1.16 at 18.45 us, when the power-down state had formed again (hand runs of the tt deck of commit 4a72e8d with ENABLE moved).

The startup bench starts from the operating point, where the boost is off. On commit 4a72e8d it reads as follows (1.181 at tt in the wide range on commit 5f009fc as well; the other cells were not run again on that commit):

=========  ===========  ===========
Corner     Wide         Narrow
=========  ===========  ===========
tt         1.181        0.122
ss_cold    1.249        0.138
ff_hot     1.094        0.109
=========  ===========  ===========

With ENABLE low at tt, VDDA draws 15.1072 uA before and 15.1075 uA after the change, VDDD 0.611 uA, and VBGM sits at 1.0898 V in both (hand runs of the startup deck's first 0.5 us, from its operating point, commits 5f009fc and 4a72e8d). At ff_hot, VDDA draws 17.3762 uA before and 17.3766 uA after, ish moves by 5 uV and VBGM sits at 1.1065 V in both (the same runs with the ff_hot deck). VBGM's running value at READY at tt is 1.0896 V in both. powerdown at tt reads 301.2 mV (commit 4a72e8d).

Attempts
--------

The first boost switched the mirror copies with a PMOS whose gate was por itself. With a w=1 l=0.15 switch (not committed) it read 0.829, 0.955 and 0.731 tone periods at tt, ss_cold and ff_hot, and 1.14 at tt with ENABLE at 9.84 us, while the boost was fading. It was lengthened because a switch that short would leak into the lines at ff_hot once off (not measured). With w=1 l=0.5 (commit 59c634e) it read 0.887, 1.346 and 0.749. At ss_cold that switch, whose gate drive is VDDA less por, came on late in the ramp, so V2's common mode rose later and left VBGM 30 mV high at ENABLE. The inverters of commit 4a72e8d give the switch its full gate drive from the start of the ramp.

The boost ends on time, not on the lines' levels. A detector on ish alone would stop it as soon as ish reached its power-down voltage, long before pbias, pcas, ncas and the common-mode loops followed, and those nodes are inside the drawn core. When the supplies fall, por can discharge only through the drain junction of its source, so it stays about a diode drop above VDDA, and a quick supply cycle gets a shorter boost. That case, other ramp times, and other ENABLE delays at ss_cold and ff_hot were not run, and the timer was measured at tt only.

On the netlist of commit 918d178 (the longer Gm pair, the 4 pF coupler, the nfet halves of the mux and the
self-cascode reference sinks added), with the output common mode judged by its tone-period mean, startup_ramp
reads 1.06, 1.93 and 0.94 tone periods at tt, ss_cold (from 0.4 V) and ff_hot in the wide range and 0.50 at tt in
the narrow range (``signoff sim`` runs on commit cc102da). At ss_cold VBGM is last: V2's common mode falls from
1.04 to 0.97 V after the release and pulls the clamped gates, and with them VBGM, through the 4 pF coupling
capacitors, which carry four times the charge of the 1 pF coupler. The row still holds there, by 0.07 periods.
A VBGM follower that sinks as well as it sources would widen that margin; it was not built.
