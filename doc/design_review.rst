Design review
=============

The failing cases below were found in design reviews, by hand arithmetic from the PDK's model cards and by reading
the netlists and recorded figures. Cases 1 to 11 came before any circuit was built, cases 12 to 21 after the first
whole circuit, cases 22 to 32 from the drawn and extracted design at commit 939415b, and later cases from runs of
the extracted cores. The plan was changed to answer cases 1 to 32, and the last column names the run or test that
covers each case now.
A row of the pending list is named where that run does not exist yet or its figure is not met.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and 1.62 V the mux and clamp switches, as standard-threshold PMOS at a common mode of 0.55 VDDA,
       have almost no gate drive, so their resistance and the I/Q phase it sets swing with threshold and ripple.
     - sideband and ripple rows at ss_cold
     - pfet_01v8_lvt switches with their wells at VCM, and VCM raised to 0.65 VDDA.
     - ``sideband_wide`` and ``ripple_spurs`` at ss_cold (tx_wide); mux on-resistance in the chain testbench.
   * - 2
     - At ss_cold the summer's VSG, the output impedance, the headroom and the switch drive cannot all hold with
       standard PMOS diodes once the output node's own capacitance and the degeneration drop are counted.
     - amplitude at the corners
     - pfet_01v8_lvt summer diodes, IB of 80 uA per side, 0.2 pF of the node's own in the impedance budget, the
       degeneration drop in the headroom line.
     - ``amplitude`` at every corner (tx_wide); Gm and tail VDS margins in the chain testbench.
   * - 3
     - At ff_hot the output sits near 1.4 V, so body effect and the summer's lower VSG leave the LVT mixer switches
       almost no drive, and VDDA ripple modulates their resistance.
     - amplitude and ripple at ff_hot
     - The 16 mixer switches share one isolated p-well tied to DUMP, so VSB is near zero.
     - ``amplitude`` and ``ripple_spurs`` at ff_hot (tx_wide).
   * - 4
     - The locked corners pair cold with high capacitance and hot with low, so gm and C drift cancel there. Hot with
       high capacitance puts f0 at 0.75 fm and the output under budget, cold with low capacitance raises shaper HD3.
     - amplitude at a crossing, spur margin
     - IBIAS proportional to absolute temperature, so gm holds over temperature. f0 budget of 0.8 to 1.2 times
       nominal. The crossings are run outside CI and kept as rows where they fail.
     - ``f0_over_fm`` printed by the loops bench at every corner and range; the crossing runs, recorded in the
       crossing results.
   * - 5
     - In the narrow range a fifth of the bias divides a strong-inversion gm by only 2.9, so f0 lands well above
       fm and the narrow spur reaches -21 dBc. The MIM total also overran the area budget.
     - narrow function and area
     - Floating integrating capacitors in antiparallel halves, C times 10 and shaper bias times 1/4 (gm times 1/2),
       Isq times 1/2, and the row ``spur_3fm_narrow``.
     - shaper_narrow (``narrow_suppression``, ``spur_3fm_narrow``); ``f0_over_fm`` at range 0 (loops).
   * - 6
     - Model agreement on fixed seeds fails by chance when the model takes I/Q gain and phase at the shaper output,
       because the mux, coupler and Gm add their own mismatch.
     - model agreement
     - The model's per-path gain and phase are fitted to the Gm drain currents of the same transistor run.
     - ``model_agreement`` (pending: the model is not built yet). Its parameters now come from a static-carrier
       baseband run instead (case 13).
   * - 7
     - A tx_wide run cut at 7.15 tone periods records inside the biquad's start-up, because release, clamp,
       settling and the record take 8 to 10 periods.
     - corrupts the sideband figure
     - ENABLE placed just before a BBI edge, both symbols in one run of 12.1 tone periods. The measurement fails
       when sel does not swap exactly once, two periods after READY, or when the second record is cut short.
     - tx_wide, and the measurement tests ``test_swap_at_the_wrong_time_fails`` and
       ``test_second_record_cut_short_fails``.
   * - 8
     - CI would hold 22 whole-circuit runs of 4 to 10 minutes and a carrier-rate yield run, well over its aim.
     - CI time
     - Eight mismatch samples, yield draws on the model's baseband part, 8 minutes of one core a tx_wide run.
     - CPU time of one tx_wide run and wall time of the CI run, recorded in the README.
   * - 9
     - An I/Q budget of 1.2 degrees and 2% reaches only 97.3% of draws at 30 dBc, and the stated need for the
       26 dBc worst-of-eight row was wrong.
     - yield and acceptance bound
     - 1.0 degree and 1.7% (f0 matched to 0.4% per path), 1.9 degrees for the 26 dBc row.
     - ``sideband_mismatch`` (tx_wide, eight samples, extracted core); ``iq_phase_sigma_wide`` and
       ``iq_gain_sigma_wide`` (the gain spread is not met, in the pending list); ``model_yield`` (pending).
   * - 10
     - With RANGE opposite to range_q's reset value, the synchroniser changes range_q three to four periods after
       ENABLE, which restarts the sequence and kicks the integrators.
     - start-up at one range
     - The RANGE synchroniser is never reset and runs while ENABLE is low, so range_q equals the pin at release.
     - ``startup`` at both ranges; a logic testbench case with RANGE low at release (pending with ``ctrl_bench``).
   * - 11
     - With ENABLE already high at power-up the logic's flops start anywhere, the clamp may never be applied and
       READY may be high while the coupler gates are far from VB_GM.
     - function after such a power-up
     - ENABLE is held low until both supplies are in range, and every state but the running one holds the clamp.
     - A logic testbench case over all states (pending with ``ctrl_bench``); a start-up run from a supply ramp,
       recorded in the crossing results (2.31 tone periods at tt against 2, in the pending list).
   * - 12
     - sideband_wide was judged on a schematic shaper, so routing capacitance across one path's integrator (60 fF
       on the Q path's C2 costs about 8% of gain and 3.4 deg) could lower the figure with DRC and LVS clean.
     - a missed row that no check sees
     - The shaper is drawn, and every bench of the models configuration runs its extracted netlist with the rest
       schematic, at every corner and for both symbols.
     - ``sideband_wide`` on the extracted core (tx_wide); ``narrow_suppression`` in the shaper's analog
       configuration. The extracted core showed the case: its parasitics lowered wide-range f0 from 0.83 to
       0.67 fm until the fixed capacitor unit was resized, and I/Q coupling in the routing left 1.65 deg of
       systematic phase error.
   * - 13
     - The model took its parameters from the Gm drain currents of the very run it is compared with, so the
       agreement row could not see loading of the paths by the running mixer.
     - a row that cannot fail
     - The model's parameters come from a baseband run with the carrier held static, of the same netlist, corner
       and draw, and the whole-circuit run is only compared.
     - ``model_agreement`` (pending: the model is not built yet). The static-carrier baseband run exists
       (``shaper_narrow`` at range 1) and prints the per-draw I/Q gain and phase.
   * - 14
     - A kit device written with m=N and no mult draws one finger's mismatch for all N, so the first mismatch run
       read far too low.
     - a mismatch row read wrongly
     - mult=N beside every m=N. The extracted core's fingers are merged into one device with m and mult.
     - ``sideband_mismatch``; the pair-offset testbench in ``benches/blocks`` (offset sigma 10.1 mV with m alone,
       0.98 mV with mult), recorded in the note on the mismatch run.
   * - 15
     - One tx_wide run took 19 to 20 core-minutes, and the whole CI about six core-hours, too much for a two-core
       machine within 120 minutes.
     - nothing lands from a two-core machine
     - Both symbols in one run, 64 fewer capacitor-bank switches, the extracted core with merged fingers, the mixer
       fault aimed at the static-carrier bench.
     - tx_wide's CPU time against the first cut and the CI's wall and CPU time, in the README's cost table.
   * - 16
     - A fault in a drawn block that patches only the schematic leaves the extracted netlist clean, so the fault
       is not caught once the benches run the layout.
     - CI red, and the circuit fault lost
     - The layout script takes every device and net from the schematic files, and the fault's build remakes the
       GDS, the extraction and the merged netlist (``make extracted``).
     - ``narrow_unit_unswitched`` in both configurations; ``layout_q_unit_on_i_net`` (lvs) in the shaper's.
       ``mixer_lo_swap`` patches the mixer's schematic and the RF core's layout script alike and is rebuilt by
       ``make extracted``; ``layout_lo_wrong_phase`` (lvs) in the RF core's configuration.
   * - 17
     - On two cores the serial parts of CI (set-up, extraction, agreement runs, faults) add up past 120 minutes at
       8 core-minutes a whole-circuit run.
     - nothing lands past 120 minutes
     - Both symbols in one run (14 whole-circuit runs before the agreement runs), the mixer fault on a short bench.
     - The CI's wall time and CPU total, recorded in the README; the two-core wall time is estimated from the CPU
       total, not measured.
   * - 18
     - A numerical image floor 55 dB below the wanted tone moves a 46 dBc image by several dB, enough to fail the
       agreement row with no model error.
     - a false agreement miss
     - tx_wide prints floor_dbc from the half-integer bins in runs without ripple, and carrier_dbc.
     - floor_dbc in every run without ripple. A reference run at reltol 1e-4 read the same floor as the default
       tolerance (-62.8 dBc before the swap at tt), so that floor is settling of the circuit, not numerical error.
   * - 19
     - range_q comes straight from the synchroniser, so the banks and bias switch a whole tone period before the
       clamp closes and READY falls after a range change.
     - a bad period with READY high
     - range_q becomes a register loaded only while clamp is high.
     - ``ctrl_bench`` (pending: the logic change and its testbench are not built yet).
   * - 20
     - Mismatch draws follow the order in which ngspice expands instances, so an extracted core (another order,
       with dummies) makes every sample a new draw.
     - a met row failing after a layout change
     - Sizing from each draw's I/Q gain and phase spread rather than from eight draws; the shaper expands last in
       the netlist; the mismatch rows count only on the extracted core.
     - ``iq_gain_sigma_wide`` and ``iq_phase_sigma_wide`` (shaper_narrow at range 1, eight samples);
       ``sideband_mismatch`` on the extracted core.
   * - 21
     - While ENABLE is low the running carrier pumps DUMP, and with it the mixer's isolated p-well, to 2.07 V on
       average at VDDA = 1.8 V, which forward-biases the p-well to deep n-well junction.
     - reliability in power-down
     - PMOS switches in the summer hold OUTP, OUTN and DUMP at VDDA while ENABLE is low.
     - The power-down bench prints the highest mixer-node excursion above VDDA before ENABLE.
   * - 22
     - The Q sign swap sat ahead of the AC coupler. The coupler stores each path's V2 offset when the clamp opens,
       so after a swap the Q Gm gates saw twice that offset, held for about 0.2 s by the pseudo-resistors. The
       carrier of the symbol after the swap reached -6.3 dBc in a mismatch draw against -32 dBc before it, and the
       swap moved the coupling capacitors' load between the V2 nodes, which kicked the biquad for a tone period.
     - carrier in the channel after every symbol change
     - The swap moves to the current domain, between the Q Gm drains and the mixer, with a fixed matched pair on
       the I drains. This departs from the specification's block order, in which the multiplexer feeds the Gm
       stage, because no switch ahead of the coupler or at the Gm gates can swap without moving stored charge.
     - ``carrier_feedthrough`` and ``carrier_feedthrough_mismatch`` (tx_wide, both symbols); the sideband and
       carrier of the first tone period after the swap, printed by tx_wide (In the CI run of commit 918d178 both symbols' carriers agree within 3 dB at every corner and within 4.5 dB in every draw, and the first period after the swap reads 45.5 to 49.0 dBc of sideband).
   * - 23
     - The I and Q Gm tails came from separate mirror outputs, each with its own reference, so their currents
       differed by 2.5 to 3% and the Q/I gain by about 2%.
     - ``iq_gain_sigma_wide`` missed, stretch yield missed
     - One Gm tail line through one reference feeds both stages, so the tails differ only by their own devices.
     - ``iq_gain_sigma_wide`` and ``model_yield`` (1.06% and 100.0% in the CI run of commit 918d178, against 2.89% and 96.2% before).
   * - 24
     - With ENABLE low the shaper's bias lines, cascodes and OTA tails were set by leakage alone. KLU found the
       ss_cold operating point only by gmin stepping, and start-up was a slew-limited chain that missed at the
       ff_cold crossing (2.09 tone periods) and after a supply ramp (2.31), while the bench compared each node with
       its own value at the end of the run.
     - start-up at a crossing and after a ramp; no KLU
     - Every bias line and the nodes it feeds are held by ENABLE switches, and the startup bench judges every bias
       and common-mode node against its value at READY.
     - ``startup`` at every corner and range; the ff_cold crossing and the supply ramp in the crossing results
       (1.05 to 1.23 tone periods wide in the CI run of commit 918d178; 1.20 at the ff_cold crossing and 1.06 after
       a ramp at tt on its netlist). A supply-up timer in bias forms the lines after a ramp (2.28 periods before it).
       The narrow-range start-up at the ff_hot_rc_high crossing reads 3.01, in the pending list.
   * - 25
     - Every corner had VDDD equal to VDDA, while the pin table lets VDDD sit 0.1 V lower. At ff_hot that leaves the
       mixer switches about 0.07 V of drive.
     - every row unverified at a legal operating point
     - The locked ff_hot corner sets VDDD = 1.88 V, and the summer's size was set for 0.2 V of switch drive there.
     - Every row at ff_hot; the switch drive printed by shaper_narrow (254 mV mean and 101 mV at the tone peak in the narrow range at ff_hot, both cores extracted, in the CI run of commit 8e4c381; the lowest value is in the pending list).
   * - 26
     - VCM was a bare divider of VDDA, and the OTA tails sat near the edge of saturation at ss_cold, so the supply
       ripple reached every OTA's current in both paths alike.
     - ``ripple_spurs`` at -30.8 dBc at ss_cold against -30
     - VCM low-passed with a bypass that charges it during the clamp period. The ripple was then traced to the
       mux switches and the bias reference sinks at ss_cold and to the mixer switch drive at tt, so the mux
       switches got nfet halves and the reference sinks became self-cascodes; the OTA tails were not changed.
     - ``ripple_spurs`` at every corner (-38.3, -40.8 and -39.4 dBc in the CI run of commit 918d178; the -40 dBc target at tt and the OTA tails in the pending list).
   * - 27
     - CI took 129.8 min and 793 CPU-min on 8 cores. The default solver's LU factorisation took 40% of a
       whole-circuit run, and the carrier ran 6.1 tone periods, 1.8 of them only to let the swap's kick ring down.
     - nothing lands from a slow or two-core machine
     - KLU once the power-down state is defined, and the second record a few carrier periods after the swap.
     - The clean-clone CI's wall time and CPU total in the README's cost table; tx_wide's CPU side by side
       (55.0 min and 356.1 CPU-min for commit 918d178; tx_wide at 1.04 of the deck of commit 7984e0c side by side;
       KLU was measured and rejected, and the targets are in the pending list).
   * - 28
     - A swap at the Gm gates, after the coupler, shares each gate node's charge with the other coupling capacitor
       at every symbol change, which walks the gates to minus the signal at the swap instant (about -10.5 dBc of
       carrier after many changes).
     - the first repair would keep the fault
     - The swap sits after the Gm stage, where both nodes are low impedance.
     - ``carrier_feedthrough``, both symbols.
   * - 29
     - With the swap after the Gm stage the carrier comes from the Gm pairs' own offset, 2.9% of the gate swing a
       pair, and a -30 dBc row would pass all eight draws with a probability of 0.2%.
     - a row that cannot pass without seven times the pair area
     - ``carrier_feedthrough`` at -20 dBc at every corner and in every draw, aim -30 dBc.
     - ``carrier_feedthrough_mismatch`` (-24.1 dBc in the worst of eight draws of the CI run of commit 918d178,
       after the Gm pair went to l=0.7 and the coupler to 4 pF; -17.2 dBc before).
   * - 30
     - KLU and a shorter carrier bring a run to about half its CPU, and seventeen runs still need about 377 CPU-min
       on a slow day. A carrier started later than a tone period before READY moved the first record's model
       agreement from 0.6 to 2.1 dB.
     - the 30-minute aim missed on a slow day
     - The carrier keeps its start a tone period before READY, and the swap's settling sets the second record's
       start. CI is judged against 30 minutes on 8 cores, and on two cores by its CPU total over two.
     - The clean-clone CI's wall time and CPU total (in the README's cost table and the pending list).
   * - 31
     - In power-down VB_GM fell to 0 V while the clamped Gm gates were held only by leakage, so recharging about
       5 pF from 0 V took 3 us at ss_cold, longer than the start-up.
     - a defined power-down state would break start-up
     - VB_GM keeps its run value in power-down from an IBIAS-fed replica, the clamp stays closed in reset, and the
       Gm tail line is pulled low.
     - ``startup`` at every corner; KLU's operating point at ss_cold (KLU's operating point at ss_cold still needs true gmin stepping, in the pending list).
   * - 32
     - A 30 dBc row on the RF core alone allows 24 ps of LO skew, and a bench at the tone frequency with
       two-period records runs about 1,000 carrier periods.
     - the drawn RF core's row would miss what it is drawn to catch
     - The locked row keeps 30 dBc, an own row holds 45 dBc, and the test tone sits at fc/64.
     - ``rf_sideband`` and ``rf_sideband_plan`` on the extracted RF core (``signoff/rf_core.toml``, bench
       ``rf_core``, 64 carrier periods a record, about 80 s a corner; 55.6, 53.7 and 55.3 dBc in the CI run
       of commit ec7ce43).
   * - 33
     - Opened inside the extracted shaper core, the first OTA's common-mode loop misses 45 deg in the narrow range.
     - a stability row met only on schematic copies
     - None yet.
     - ``loops_extracted`` in the pending list.
   * - 34
     - Only the wide range is read for the amplitude row. The narrow range gives 9.51 mV at ss_cold, with f0 at 0.685 fm.
     - a missed row
     - 15.2 um capacitor-bank units centre the narrow f0.
     - ``amplitude_narrow`` (tx_narrow) at every corner.
