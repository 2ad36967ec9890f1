Design review
=============

The failing cases below were found in design reviews, by hand arithmetic from the PDK's model cards and by reading
the netlists and recorded figures. Cases 1 to 11 came before any circuit was built, cases 12 to 21 after the first
whole circuit. The plan was changed to answer each one, and the last column names the run or test that covers it now.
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
     - ``narrow_unit_unswitched`` in both configurations; ``layout_q_unit_on_i_net`` (lvs) in the analog one.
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
