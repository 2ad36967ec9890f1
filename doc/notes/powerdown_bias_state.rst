Bias lines left to leakage in power-down
========================================

With ENABLE low the PMOS reference was cut and its mirror gates pulled to VDDA, so ish, isq, pbias, pcas, ncas, the OTA tails and the common-mode loops were set only by leakage, and VBGM fell to ground because its follower lost its gate current while xnf kept sinking from IBIAS. KLU found the ss_cold operating point only by true gmin stepping, with a singular matrix at a Q OTA tail node and at ncas, and start-up had to slew every line from a rail.

Power-down now keeps the bias tree alive at a low level. A PMOS diode fed by its own IBIAS sink (vbk, 2 uA) never switches off. It feeds the VBGM replica, so VBGM sits at its running value with ENABLE low, and four keep-alive sources, switched on by ENABLE low, which hold the shared ish and isq lines at a twentieth of their wide-range current (0.19 uA against 3.9 uA at tt). Every shaper node is then held by a transistor that carries current, at a level near its running one, and the common-mode loops hold the integrators near VCM. The VCM divider stays on, and a transmission gate on ENABLE shorts its 1.1 Mohm filter resistor while ENABLE is low, so VCM follows the divider within about 0.2 us in power-down and after a supply ramp, and the 2.6 us filter is in place from the moment ENABLE rises. VDDA draws 15.1 uA with ENABLE low at tt (startup deck operating point, commit 96012d9).

The keep-alive sources are switched at their gates, with the gate line pulled to VDDA while ENABLE is high. Switches in their drains, gated by en, were tried first: with VDDD 0.1 V under VDDA at ff_hot they still passed 76 nA into ish, 7.4% of the narrow-range line, and the narrow f0 rose by 4%. A short pull-up on the gate line then leaked into vbk in power-down at ff_hot and moved VBGM 6.6 mV from its running value, so the pull-up is a long device.

The operating point of the startup deck with ENABLE low, solved with ``option klu`` and ``op``, gave:

=========  ==========================================  ============================================
Corner     Homotopy reported                           Singular matrix
=========  ==========================================  ============================================
tt         dynamic gmin stepping, completed            none (commit 6f4cf90)
ss_cold    dynamic gmin stepping failed, true gmin     3 to 5 warnings at the body node of a second
           stepping completed                          OTA cascode of the I path (commits 6f4cf90
                                                       and 551a493); none on commit 96012d9
ff_hot     dynamic gmin stepping, completed            none (commit 551a493)
ff_cold    dynamic gmin stepping, completed            none (commit 551a493)
=========  ==========================================  ============================================

At the operating point the logic's outputs are not yet driven, so the clamp drivers saw a low clamp and left the Gm gates to the pseudo-resistors. The clamp driver in the input buffers is now a nor of the logic's clamp and the inverted ENABLE, so the clamp is closed whenever ENABLE is low (clamp at VDDD and the gates at VBGM in the ss_cold operating point, commit 8ee77a2). The ss_cold result above did not change with it.

``option rshunt=1e12``, which made the ss_cold operating point fail before, now converges there. At ss_cold dynamic gmin stepping also fails with ENABLE held high, so the remaining difficulty is not the power-down state, and its cause was not found.
