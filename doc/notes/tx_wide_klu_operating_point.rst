No operating point for tx_wide at the slow crossings
====================================================

At ss_hot (ss, 1.62 V, 85 C, passives high) and at ss_cold_rc_low (ss, 1.62 V, -20 C, passives low), tx_wide stopped before its first time step. With KLU, dynamic gmin stepping reported a singular matrix at the ncas node of the I path, true gmin stepping and source stepping failed, and the transient operating point ended with a time step too small. A 20 ns copy of the deck at ss_hot failed the same way with the carrier held, so the open Gm drains of a stopped carrier are not the cause, and found its operating point by true gmin stepping once KLU was left out. In power-down, ncas is fed only by a PMOS mirror whose gate (pbias) sits near VDDA, and the weak diode that sets it carries only leakage, so the node is all but floating. The startup and shaper_narrow decks, which do not select KLU, converged at both crossings. This is not fixed in the circuit. The crossings rerun the same deck on the default solver (tx_wide_sparse), and the figures of those runs are the ones recorded. Defining ncas, pcas and pbias in power-down with switches on ENABLE would remove the near-singular nodes, and would also make the start-up after a supply ramp match the startup bench.
