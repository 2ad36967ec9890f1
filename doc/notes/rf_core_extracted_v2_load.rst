Output amplitude with the drawn RF core
=======================================

The first clean-clone CI run with both cores extracted (commit 1a840dc) missed the amplitude row at ss_cold
(7.37 mV against 10 mV) and the mismatch carrier row (-18.7 dBc in sample 5 against -20 dBc). The same benches
with the RF core as schematic had read 11.2 mV and -24.1 dBc (CI run of commit 918d178). The output fell by about
a third at every corner: 11.76, 7.37 and 19.33 mV at tt, ss_cold and ff_hot, against 18.4, 11.2 and 30.5 mV.

Cause
-----

The static-carrier bench at tt in the wide range, on the netlist of that CI run, read 12.55 uA of tone current at
each Gm drain. With the extracted capacitors removed from groups of RF core nets it read:

.. list-table::
   :header-rows: 1

   * - Capacitors removed
     - Gm drain current (uA)
   * - none
     - 12.55
   * - every one touching the inputs and the gates (vi2p to vq2n, gip to gqn)
     - 18.22
   * - every one in the RF core
     - 18.23
   * - only those on the inputs
     - 14.03
   * - only those between the p and n net of an input or gate pair
     - 14.62
   * - only those from a gate to ground
     - 13.35

The Gm drains, the mixer inputs and the outputs cost little beside them (the RF core bench at tt read 12.66 mV
with all of them in, 12.91 mV without the drains and mixer inputs and 13.93 mV without the outputs and the dump
node). The coupler is 4 pF against the 0.36 pF of the Gm gate, so V2 sees almost all of the gate net's wiring, and
it sees a capacitor between p and n twice. The gate nets carried 111 fF to ground, 90 fF from p to n and about
36 fF to the pair's source and drain; the inputs carried 87 fF to ground, mostly the coupler's bottom plate, and
51 fF from p to n. That adds about 0.4 pF to each V2 node on top of its integrator and the estimated load, so the
wide-range f0 fell and the tone at fm with it. The narrow range, at about 10 pF, moved little. The
loops bench estimated the next stage as 0.3 pF of wire and a 1 pF coupler into 0.15 pF, from before the coupler
became 4 pF, so it did not show the shift either.

Fix
---

- Layout: every gate track by the coupler array lies between its own input track, which only adds to the coupler
  (vi2p to gip now 218 fF), and a ground shield, and no p track lies beside its n track; the lower bus swaps p and
  n so that the couplings across the shield between the paths cancel. Under the Gm pairs and over the last tier a
  shield lies between gip and gin and between gqp and gqn, and in the field each gate riser stands beside its own
  input riser. The gate nets now carry 145 fF to ground, 10 fF from p to n and 44 fF to the source and drain, the
  inputs 88 fF to ground and nothing from p to n. The core grew from 218.2 x 133.2 um to 219.8 x 135.7 um
  (29,834 um2). This alone brought the tone current from 12.55 to 14.07 uA at tt.
- Circuit: the wide-range ish output has five switched units instead of three (six units in all), so that the
  OTAs' higher transconductance puts the wide-range f0 back against the heavier V2. The static-carrier bench read
  14.07, 16.22 and 17.43 uA at tt and 9.05, 10.66 and 11.78 uA at ss_cold with three, four and five units.
- The loops bench's next-stage estimate now takes the extracted figures: 0.09 pF on the input net, 4.22 pF of
  coupler and 0.57 pF on the gate. With the five units it read f0/fm 0.854 at ss_cold in the wide range, a biquad
  phase margin of 39.3 deg and a CMFB margin of 69.4 deg; startup at ss_cold read 1.61 tone periods wide and 0.52
  narrow (``signoff sim`` runs on the working tree after commit 1a840dc).

The RF core bench on the new layout read 55.6, 53.7 and 55.3 dBc of sideband suppression at tt, ss_cold and ff_hot
(57.6, 55.0 and 56.9 before). tx_wide runs of commit ec7ce43 (``signoff sim``, one corner each, with and without ripple) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - amplitude (mV)
     - 16.36
     - 10.71
     - 24.74
   * - sideband (dBc)
     - 54.7
     - 50.1
     - 54.6
   * - carrier (dBc)
     - -39.9
     - -41.0
     - -39.0
   * - ripple spur (dBc)
     - -39.6
     - -39.0
     - -39.9
   * - VDDA power (mW)
     - 0.824
     - 0.614
     - 1.097

The amplitude row holds at ss_cold with 0.7 mV to spare, against 1.2 mV with the RF core as schematic. The six
ish units add 0.06 mW at tt. The whole set of rows is in the CI run that the README's results table names.
