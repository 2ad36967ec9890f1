tx_wide stopped under KLU at some crossings
===========================================

At ss_cold_rc_low (ss, 1.62 V, -20 C, passives low) tx_wide stopped before its first time step. With KLU, dynamic gmin stepping reported a singular matrix at the ncas node of the I path, true gmin stepping and source stepping failed, and the transient operating point ended with a time step too small. Before the CMFB tails were doubled and the VCM divider made stiffer, ss_hot (ss, 1.62 V, 85 C, passives high) failed the same way. A 20 ns copy of the deck at ss_hot failed alike with the carrier held, so the open Gm drains of a stopped carrier are not the cause, and found its operating point by true gmin stepping once KLU was left out. In power-down, ncas is fed only by a PMOS mirror whose gate (pbias) sits near VDDA, and the weak diode that sets it carries only leakage, so the node is all but floating. The startup and shaper_narrow decks, which did not select KLU, converged at every crossing.

At ff_hot_low_supply (ff, 1.62 V, 85 C, passives low) tx_wide found its operating point but stopped in mid-run with a time step too small, while the output was switching normally: at 3.13 us on VDDA before those changes, and at 1.86 us on the body node of a second-integrator input device after them.

In every case the same deck on the default solver ran to the end in about the same CPU time, and tx_wide now uses the default solver. The near-singular nodes remain. Defining ncas, pcas and pbias in power-down with switches on ENABLE would remove them, and would also make the start-up after a supply ramp match the startup bench.
