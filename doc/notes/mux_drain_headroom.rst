Sign swap in the current domain at ss_cold
==========================================

The mux now sits between the Gm drains and the mixer. Its pfet_01v8_lvt switches carry the Gm drain current up from the mixer node, so the on switch sees a VSG of V(OUT) less the mixer drop, with its gate at VSS. At ss_cold that is about 0.6 V, against a threshold of 0.56 V (pfet_01v8_lvt, l=0.35, ss, -20 C), so the switch works in weak inversion. Raising the summer's VSG for the switch drive at ff_hot takes the same volts off this margin, because the summer and the mux are the same device type.

The first sizing put each well on the mixer side, which is the source of the on switch. With w=20 and the summer still at w=6, the mux dropped 194 mV at ss_cold and the mixer switch drive at ff_hot was 96 mV, far under the plan's 0.2 V with VDDD 0.1 V below VDDA. The wells now sit on the Gm drain side. The drop then forward-biases each source junction by at most the drop itself, which lowers the threshold and shortens the drop, while no junction comes near conduction. shaper_narrow in the wide range gave these figures (drain current is the peak tone current at one Gm drain):

.. list-table::
   :header-rows: 1

   * - Summer w (um)
     - Mux w (um), wells
     - Switch drive, ff_hot (mV)
     - Mux drop, ss_cold (mV)
     - Pair margin, ss_cold (mV)
     - Drain current, ss_cold (uA)
   * - 6, swap ahead of the coupler (commit 7984e0c)
     -
     -
     -
     -
     - 11.9
   * - 6
     - 20, mixer side
     - 96
     - 194
     - 187
     - 9.6
   * - 4
     - 40, mixer side
     - 187
     - 173
     - 138
     - 9.3
   * - 4
     - 40, drain side
     - 187
     - 121
     - 185
     - 10.2
   * - 3.5
     - 60, drain side
     - 223
     - 104
     - 174
     - 10.2
   * - 3.25
     - 60, drain side
     - 245
     - 126
     - 138
     - 9.7

The drive figures are the lowest over the record, with the baseband tone on the static summer, whose diode swings about 0.1 V at ff_hot where the carrier would see the output capacitance instead. At the operating point the drive at ff_hot is 331 mV in the wide range and 328 mV in the narrow range for the chosen sizes, 491 mV at ss_cold. Even where the pair keeps its margin, part of the signal current is lost at ss_cold, because the switch nearly saturates at the tone's peaks and the Gm drain node then swings, which lowers the pair's VDS and adds Miller load on the gates (gate swing 24.1 mV against 25.9 mV with the swap ahead of the coupler). At tt and ff_hot the switches are well on (20 mV and 15 mV of drop) and the drain current is within 2% of the earlier circuit. The summer is w=3.5 and the mux w=60, which holds the drive at ff_hot and loses the least current at ss_cold. w=3.25 would add drive but take the ss_cold output towards the amplitude row's 10 mV.

The headroom line at ss_cold (commit d0c66fc, wide range) is now: summer VSG 0.92 V at the 64 uA that each Gm drain carries at that corner, mixer switch 0.02 V, mux 0.10 V, and the Gm drain at 0.61 V above VSS, where the pair keeps 0.17 V, the tail cascode 0.06 V and the tail 0.03 V above saturation.
