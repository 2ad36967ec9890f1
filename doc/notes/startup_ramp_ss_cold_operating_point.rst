Supply-ramp operating point at ss_cold
======================================

The startup_ramp bench solves its operating point with both supplies at zero. At tt and ff_hot this gives every node near zero, but at ss_cold it fails on the netlist before the supply-up boost and on the one after it. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all stop on a singular matrix at the ncas diodes of the shaper paths (the external ncas node and the device's internal source node), which carry no current at zero supply and -20 C, and the node voltages then turn to NaN. A run with the schematic core and a ``uic`` start failed at its first time point as well, so extraction is not the cause.

These were tried on the ss_cold deck, and none of them helped: ``.option rshunt=1e12``, which does not reach a device's internal node, a transient with ``uic`` from all nodes at zero (the first time point fails), both supplies starting at 0.05 V, KLU (singular matrix at an OTA tail node instead), and ``pivtol=1e-22`` with ``pivrel=1e-8``.

The operating point solves with the supplies starting at 0.4 V, where ish sits at 0.19 V against 0.51 V in the settled power-down state. The bench therefore has a ``vstart`` parameter (0 by default), and ss_cold runs with ``--at vstart=0.4``. The operating point would charge the timer capacitor of the bias block to VDDA, which a real start from zero never does, so the bench holds that node at zero for the operating point with ``.ic``. Without the hold, a start from 0.6 V read 1.96 tone periods at ss_cold on the first boost (a w=1 l=0.15 switch gated by por, not committed), because the boost then began only once VDDA had risen a threshold above the charged capacitor. A start from 0.4 V with the hold read 0.955 on the same netlist. Both were hand runs of the ss_cold deck that signoff wrote.
