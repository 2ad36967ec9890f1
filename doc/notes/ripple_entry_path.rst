VDDA ripple entry path
======================

A 20 mV, 812.5 kHz ripple on VDDA shows at the output as two sidebands of the wanted tone, at fm/2 on either side
of it, of nearly equal level. The wanted tone is therefore modulated in gain by about 2%, and the ripple does not leak
through as a tone of its own. The plan's design target is -40 dBc at every corner. Before the changes below,
tx_wide with ``--at ripple=0.02`` read -39.6, -37.2 and -39.1 dBc at tt, ss_cold and ff_hot (commit e6623b2),
after the first attempt had low-passed VCM to 1.2 to 1.4 mV of ripple.

Where the ripple enters
-----------------------

The path was split with scratch copies of the benches, not kept in the repository, in which each group of blocks
ran from its own VDDA, either rippled or clean. The baseband figures come from the shaper_narrow deck in the wide
range with the carrier static, the extracted core and the spur read on I + jQ of the Gm drain currents. The
carrier-side figures come from a deck holding only the Gm stages, the mux, the mixer and the summer, with ideal
quadrature gate drive and the ripple on the summer alone, which reads within 1 dB of the whole circuit at tt.

.. list-table::
   :header-rows: 1

   * - Rippled part, others clean
     - Bench
     - tt (dBc)
     - ss_cold (dBc)
   * - everything
     - baseband, commit 5f009fc
     - -50.1
     - -33.1
   * - shaper supply only
     - baseband, commit 5f009fc
     -
     - -52.1
   * - summer supply only (Gm drains)
     - baseband, commit 5f009fc
     -
     - -33.8
   * - summer supply only
     - tx_wide, commit d89a9c0
     - -39.7
     -
   * - summer supply only
     - carrier side, commit 5f009fc
     - -41.8
     - -45.2
   * - summer supply, carrier levels riding the ripple
     - carrier side, commit d89a9c0
     - -71.7
     -

Two entries dominate, and neither is in the shaper.

The first is the mixer switch drive. The carrier swings between VSS and VDDD, while the switch sources sit at the
summer output, a diode drop under VDDA. The ripple therefore moves the switch overdrive (about 0.46 V at tt) by
20 mV and with it the conversion gain. With the carrier levels riding the same ripple the spur falls to -71.7 dBc.
This entry sets the tt figure. Wider switches (w=20) read 0.8 dB worse at tt, and narrower ones (w=5) read
-44.3 dBc at tt but -36.7 dBc at ss_cold, where their drive is lowest. A smaller summer (w=2 to 3) reads 0.6 to
2.6 dB better at tt, but lowers the wanted tone by 3 to 10%, which ss_cold cannot spare.

The second is the mux at ss_cold. Its pfet switches have V(OUT) as their VSG and work in weak inversion there, so
the ripple swung their drop and the Gm drain node. With the carrier static, this set -33.8 dBc. In the whole
circuit the effect is smaller, because the carrier keeps the drain node moving.

Within the baseband, the bias lines follow VDDA. At ss_cold the reference sink of the bias block has 0.29 V across
it, and its drain follows VDDA, so every mirror output (ish, isq and the Gm tail line) moved 0.34% for 20 mV at
ss_cold and 0.17% at tt. At ff_hot the short power-down pull-up on the mirror gates leaked into vbp with VDDD
0.1 V under VDDA, and that leak followed the ripple with the opposite sign (-0.12%).

The OTA tails were measured at ss_cold on the extracted core. Their VDS is 0.165 to 0.177 V against a vdsat of
0.099 V, so they keep 66 to 78 mV above saturation, under the plan's 0.1 V (0.151 to 0.163 V at tt). Their current
moves 0.62% for 20 mV of ripple, of which about 0.36% remains with ish taken from a clean copy of the bias block. That
part follows the 4.3 mV of V1 and V2 common-mode ripple, which the CMFB's pfet loads let in (1.0 mV in a schematic
copy with those loads on a clean supply). Longer CMFB loads (w=2, l=4) raised the common-mode ripple to 7.7 mV, and
capacitors from cmd and cmr to VDDA did not change it, so the cause was not found. With everything else clean the
shaper on its own rippled supply reads -52.1 dBc, so the tails were left as drawn.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Commit
     - tt (dBc)
     - ss_cold (dBc)
   * - before (VCM low-passed)
     - e6623b2
     - -39.6
     - -37.2
   * - nfet halves in the mux switches, w=10
     - d89a9c0
     - -38.6
     - -38.5
   * - w=10 halves, self-cascode bias sinks, long pull-up
     - d89a9c0 with the bias of 02b95f7
     -
     - -38.9
   * - w=4 halves, self-cascode bias sinks, long pull-up
     - 02b95f7
     - -38.9
     - -40.8

Every figure is the worse symbol of a ``signoff sim signoff/mudtone.toml tx_wide --samples 0 --at ripple=0.02`` run
on the extracted core.

The nfet halves have their gates on VDDD, so at ss_cold they hold the mux drop whatever V(OUT) does. Their drain
capacitance sits at the mixer input, though, and on the carrier side w=10 read 1.1 dB worse at tt and 3.8 dB worse
at ss_cold than the pfet switches alone. w=4 reads 0.6 and 1.1 dB worse and keeps the same baseband figure at
ss_cold (-44.7 against -44.6 dBc with the bias change).

The bias sinks on IBIAS are now self-cascodes, a w=8 device over each w=1 unit, and the pull-up on vbp is w=0.42,
l=1. An operating-point sweep of the bias block with diode loads gives a mirror output change of 0.077%, 0.033% and
0.027% for 20 mV at ss_cold, tt and ff_hot. The mirror now follows its ratio more closely, so the currents rise by
4.2% at ss_cold, 1.4% at tt and 0.7% at ff_hot. At ss_cold the wanted tone rose from 10.65 to 11.63 mV and the power
from 0.549 to 0.570 mW (the two tx_wide runs with w=10 halves). The loops bench at ss_cold with the bias of commit
02b95f7 reads f0 of 0.722 fm in the
wide range and 0.688 fm in the narrow range (0.705 and 0.665 before), with margins of 37.8 and 38.9 deg for the
biquad and 57.4 and 46.8 deg for the CMFB, as before. At tt it reads 0.791 and 0.842 fm (0.784 and 0.833 before),
so the narrow-range f0 at ss_cold is now 0.817 of its typical value. The OTA tails lose 6 mV of their margin at
ss_cold (60 to 72 mV).

On commit 02b95f7 the worse symbol reads -38.9 dBc at tt and -40.8 dBc at ss_cold, so ss_cold meets the target
and tt misses it by 1.1 dB, 0.7 dB worse than before the changes, which is about the carrier-side cost of the nfet
halves. The wanted tone reads 19.21 and 11.87 mV, and the power 0.763 and 0.565 mW (10.64 mV at ss_cold before).
Without ripple at tt, tx_wide on commit 02b95f7 reads a sideband of 44.5 dBc (44.6 before) and a floor of -59.0 dBc.

Remaining
---------

The mixer drive sets a floor near -41 to -42 dBc at tt on the carrier side, which is within 2 dB of the target at
tt. It can be removed by giving the switch gates a drive that follows the summer's common mode (for example, the
carrier coupled in through capacitors onto a bias derived from V(OUT)), which changes the carrier inputs and was not
tried. The OTA tails at ss_cold keep less than 0.1 V and their common-mode path through the CMFB loads is open.
tx_wide with ripple was not run at ff_hot after these changes, and the crossings were not run.
