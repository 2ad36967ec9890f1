mudtone datasheet
=================

mudtone is a BFSK single-sideband modulator IP for the 401 to 457 MHz MedRadio band of an implanted or wearable
sensor, on SKY130 at 1.62 to 1.98 V and -20 to 85 C. A fixed 416 MHz carrier is moved to fc + fm for a one and to
fc - fm for a zero by quadrature image-reject upconversion. The data bit only swaps the sign of the Q baseband
signal, so the frequency-locked loop that makes the carrier never retunes between symbols. Each path turns its
square-wave input into a 50 mV sine with a gm-C biquad, a PMOS multiplexer swaps the Q sign, AC-coupled
degenerated Gm stages turn the sines into currents, and 16 LVT switches driven by four 25%-duty carrier phases
commutate those currents into diode-connected PMOS loads. The wide range puts the tone at 1.625 MHz for 6 MHz
channels and the narrow range at 81.25 kHz for 300 kHz channels. Nothing is trimmed.

::

   BBI --> inbuf --> steer --> biquad I (2 x ota_fc, 2 x capbank) --> mux I (fixed) --> coupler --> gm I --+
   BBQ --> inbuf --> steer --> biquad Q (2 x ota_fc, 2 x capbank) --> mux Q (sel) ---> coupler --> gm Q --+
                                                                                                         |
   LO0, LO90, LO180, LO270 ----------------------------------------------------> mixer (16 LVT NMOS) <---+
                                                                                    |
                                                     summer (LVT PMOS diodes) --> OUTP, OUTN
   IBIAS (PTAT), ENABLE, RANGE --> bias (reference currents, VCM, VBGM, range scaling)
   DATA, RANGE, ENABLE, clk_bb --> ctrl (logic) --> sel, clamp, run, range, READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 1.62 to 1.98 V
     - analog blocks and summer
   * - VDDD
     - supply
     - 1.62 to 1.98 V, within 0.1 V of VDDA
     - input buffers, logic, switch drivers
   * - VSS
     - ground
     - 0 V
     - common
   * - LO0, LO90, LO180, LO270
     - input
     - 0 to VDDD
     - 25%-duty carrier phases at 416 MHz, LOk rising k/360 of a period after LO0
   * - BBI, BBQ
     - input
     - 0 to VDDD
     - square waves at the tone, BBQ a quarter tone period after BBI
   * - DATA
     - input
     - 0 to VDDD
     - 1 sends fc + fm, 0 sends fc - fm
   * - RANGE
     - input
     - 0 to VDDD
     - 1 wide (fm = 1.625 MHz), 0 narrow (fm = 81.25 kHz)
   * - ENABLE
     - input
     - 0 to VDDD
     - 0 powers the analog blocks down and resets the logic. Must stay low until both supplies are in range
   * - IBIAS
     - input
     - 10 uA at 27 C into the pin, proportional to absolute temperature
     - reference current
   * - OUTP, OUTN
     - output
     - about VDDA - 0.7 V
     - differential tone into 0.5 pF per side
   * - READY
     - output
     - 0 to VDDD
     - 1 once the output has settled after ENABLE or a range change

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - VDDD - VDDA
     - -0.1
     - 0
     - 0.1
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Carrier fc
     -
     - 416
     -
     - MHz
   * - Tone fm, wide range
     -
     - 1.625
     -
     - MHz
   * - Tone fm, narrow range
     -
     - 81.25
     -
     - kHz
   * - IBIAS at 27 C
     -
     - 10
     -
     - uA
   * - Load, each of OUTP and OUTN
     -
     - 0.5
     -
     - pF

The testbenches drive the carrier phases through 200 ohm with 40 ps edges (10 to 90%), BBI, BBQ, DATA, RANGE and
ENABLE through 1 kohm with 1 ns edges, and each supply through 1 ohm. IBIAS comes from a current source
proportional to absolute temperature with 10 Mohm and 1 pF in parallel. In tx_wide the carrier rests in the
static state (LO0 high, the other phases low) until a tone period before READY, because nothing is recorded
earlier and its edges set the time step. The sign-off corners are listed below.
Crossings of process, supply, temperature and passives outside these three are covered under Crossings.

=======  =======  ======  ===========  ============================
Corner   Process  Supply  Temperature  Resistors and capacitors
=======  =======  ======  ===========  ============================
tt       tt       1.8 V   27 C         typical
ss_cold  ss       1.62 V  -20 C        high
ff_hot   ff       1.98 V  85 C         low
=======  =======  ======  ===========  ============================

Sequencing
----------

The logic runs on clk_bb, the buffered BBI. ENABLE low resets it, and the release passes a two-flop synchroniser.
The shaper is then held (run low) and the Gm gates are clamped to VBGM for two tone periods while the bias and
common-mode loops settle. On the next rising edge the clamp opens and run rises together, so the coupling
capacitors store only the shaper's offset. READY rises three periods later, about six tone periods after ENABLE.

DATA passes a two-flop synchroniser, and sel changes on a rising clk_bb edge. The swap moves the Gm coupling
capacitors from one V2 node to the other, and the biquad rings down for about a tone period after it.

The RANGE synchroniser is never reset and runs while ENABLE is low. range_q, which sets the capacitor banks and the
bias scaling, is a second synchroniser stage that loads only while the clamp stays closed across a clk_bb edge, so
it equals the pin at release once the pin has been steady for two edges. A later change of range first drops run
and READY and closes the clamp, range_q follows on the next edge, and the sequence restarts from there. The banks
and the bias therefore never move while run or READY is high.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Meaning
   * - sel
     - 1 crosses the Q pair (DATA = 1, fc + fm)
   * - clamp
     - 1 holds the Gm gates at VBGM. High in every state but running
   * - run
     - 1 lets the square-wave steer drive the biquads
   * - range_q
     - synchronised RANGE, held while running, to the capacitor banks and the bias scaling
   * - ready
     - 1 once the output has settled

Results
-------

The figures below are from the clean-clone CI run of commit 80e2ccd, which ran ``signoff run`` on both
configurations, the shaper's apart on the same clone as told under Cost. In its tx_wide runs the carrier is held static until a tone period before READY. The source column
says what was simulated:

- extracted core: the shaper as Magic's capacitance extraction with its fingers merged, every other block as a
  transistor schematic, and the logic in Icarus
- schematic: every block as a transistor schematic
- model: the behavioural Verilog-A model
- logic: the logic's RTL in Icarus, or its routed netlist from the stock OpenROAD flow

Where a row names both symbols, tx_wide carries them in one run and the row takes the worse. The figures for
DATA = 0 and DATA = 1 follow in brackets. The split of the logic's
slacks between the slow and fast corners is from ``signoff sim`` runs of ctrl_flow on commit 4a160a2, which printed
the same worst figures. The data record is from ``make record`` on commit b837e79, with 256 pseudo-random symbols
(seed 1625) in each range.

.. list-table::
   :header-rows: 1
   :widths: 24 10 13 13 13 8 11 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Met
     - Source
     - Run
   * - function_tt, function (tone_ok)
     - at least 1
     - 1
     - 1
     - 1
     - yes
     - extracted core
     - CI 80e2ccd
   * - sideband_wide (dBc)
     - at least 30
     - 61.9 (61.9, 66.3)
     - 56.0 (59.9, 56.0)
     - 58.0 (58.0, 60.9)
     - yes
     - extracted core
     - CI 80e2ccd
   * - sideband_mismatch (dBc, worst of 8 samples)
     - at least 26
     - 29.3
     -
     -
     - yes
     - extracted core
     - CI 80e2ccd
   * - narrow_suppression (dB)
     - at least 30
     - 61.0
     - 59.5
     - 62.7
     - yes
     - extracted core
     - CI 80e2ccd
   * - spur_3fm (dBc)
     - at most -24
     - -33.7
     - -32.5
     - -33.8
     - yes
     - extracted core
     - CI 80e2ccd
   * - spur_3fm_narrow (dBc)
     - at most -24
     - -32.4
     - -31.2
     - -33.0
     - yes
     - extracted core
     - CI 80e2ccd
   * - ripple_spurs (dBc, 20 mV at 812.5 kHz on VDDA)
     - at most -30
     - -35.8
     - -30.8
     - -39.8
     - yes
     - extracted core
     - CI 80e2ccd
   * - amplitude (mV peak differential)
     - at least 10
     - 22.3
     - 12.9
     - 34.3
     - yes
     - extracted core
     - CI 80e2ccd
   * - power (mW, VDDA, wide range)
     - at most 1.0 at tt
     - 0.709
     - 0.526
     - 1.015
     - yes (tt only)
     - extracted core
     - CI 80e2ccd
   * - biquad_stability (deg, wide / narrow)
     - at least 30
     - 38.2 / 38.8
     - 37.8 / 38.9
     - 38.6 / 38.8
     - yes
     - schematic
     - CI 80e2ccd
   * - cmfb_stability (deg, worst loop, wide / narrow)
     - at least 45
     - 48.5 / 48.2
     - 55.9 / 48.1
     - 47.0 / 48.1
     - yes
     - schematic
     - CI 80e2ccd
   * - startup (tone periods, worst node, wide / narrow)
     - at most 2
     - 1.87 / 0.27
     - 1.85 / 0.30
     - 1.92 / 0.25
     - yes
     - extracted core
     - CI 80e2ccd
   * - powerdown_hold (mV above VDDA, ENABLE low)
     - at most 400
     - 311
     - 273
     - 349
     - yes
     - extracted core
     - CI 80e2ccd
   * - iq_phase_sigma_wide (deg, 8 samples, carrier static)
     - at most 1.0
     - 0.74
     -
     -
     - yes
     - extracted core
     - CI 80e2ccd
   * - iq_gain_sigma_wide (%, 8 samples, carrier static)
     - at most 1.7
     - 2.89
     -
     -
     - no
     - extracted core
     - CI 80e2ccd
   * - sideband_stretch (dBc, stretch)
     - at least 40 at tt
     - 61.9
     -
     -
     - yes
     - extracted core
     - CI 80e2ccd
   * - model_agreement (dB, model against transistors, 3 samples)
     - at most 3
     - 2.08 (samples 0.146, 1.63, 2.08)
     -
     -
     - yes
     - model and extracted core
     - CI 80e2ccd
   * - model_yield (%, 1,000 draws at 30 dBc, stretch)
     - at least 99
     - 96.2
     -
     -
     - no (stretch)
     - model
     - CI 80e2ccd
   * - model data record (instantaneous frequency)
     - none
     - 256 of 256 symbols right in both ranges; worst 59.9 dBc wide, 34.9 dBc narrow
     -
     -
     -
     - model
     - make record, b837e79
   * - ctrl_bench (failed checks)
     - 0
     - 0
     -
     -
     - yes
     - logic
     - CI 80e2ccd
   * - ctrl_reset (unknown outputs after reset)
     - 0
     - 0
     -
     -
     - yes
     - logic
     - CI 80e2ccd
   * - ctrl_setup_slack (ns, slow and fast corners, 5% derate)
     - at least 0
     - 14.39 (slow 14.39, fast 14.81)
     -
     -
     - yes
     - logic
     - CI 80e2ccd
   * - ctrl_hold_slack (ns, slow and fast corners, 5% derate)
     - at least 0
     - 0.154 (slow 0.614, fast 0.154)
     -
     -
     - yes
     - logic
     - CI 80e2ccd
   * - ctrl_route_violations
     - 0
     - 0
     -
     -
     - yes
     - logic
     - CI 80e2ccd

model_agreement prints the transistor run's floor_dbc beside each sample's error, because an error near the
floor says nothing about the model. In the CI run the three transistor runs' floors lay at -53.4 to -58.2 dBc,
and their images 14 dB or more above them. The
model's parameters are fitted to a static-carrier baseband run of the same netlist and draw, never to the run it
is compared with (the model's description gives the fit). model_yield used spreads of 2.91% (Q/I gain) and 0.75 deg
(phase) from eight static-carrier draws at tt; its worst draw reached 25.9 dBc.

The power row holds at tt alone, so the 1.015 mW at ff_hot does not miss it. The stability rows open the loops
on schematic copies of the shaper path, because the extracted core is flat and its loops cannot be opened, so
their margins are schematic figures.

The figures below are printed by the same runs but held by no row.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - f0/fm, wide / narrow (loops, extracted core)
     - 0.822 / 0.839
     - 0.735 / 0.669
     - 0.896 / 1.003
     - 0.8 to 1.2 of the nominal 0.875
   * - floor_dbc (half-integer bins, worse symbol, extracted core)
     - -57.4
     - -49.9
     - -65.2
     - -65 or lower
   * - carrier_dbc (bin at fc, worse symbol, extracted core)
     - -30.1
     - -26.0
     - -33.7
     - none

The eight mismatch samples at tt read 39.2, 38.3, 41.4, 52.4, 29.3, 49.9, 40.7 and 39.8 dBc of sideband
suppression (worse symbol). The static-carrier baseband runs of the same draws gave I/Q gain errors from -2.2 to
7.1% and phase errors from -1.1 to 1.1 deg at the Gm drains. The carrier bin of those draws reaches -6.3 dBc.

Before the carrier was held, the CI run of commit 7e9f88f read the same figures within 0.4 dB and 0.01 mW, except
the first record's sideband at tt (58.7 dBc, an image below the run's own floor), sideband_wide at ff_hot
(56.3 dBc) and the floor (-57.0, -49.5 and -63.8 dBc). The model's agreement read 0.634 dB at worst in the CI run of commit
76628a7. With the held carrier the first record (DATA = 0) of the second and third draws reads 1.63 and 2.08 dB,
while the second record stays within 0.64 dB. Which side moved more, model or transistors, was not examined.

The drawn core passes DRC in KLayout's and Magic's decks with no error, and LVS matches. Its area is 72,231 um2.

Plots
-----

``make datasheet-plots RUN=build/signoff/mudtone`` draws the plots below from the folder of a whole sign-off run.
It also takes several ``signoff sim --out`` folders in RUN, together with CORNERS and PLOTS for the corners and
plots that they hold, and COMMIT for the commit that the runs simulated. The spectrum, sideband and mismatch
plots below were drawn from the folder of the CI run of commit 80e2ccd in the results table, and the layout plot
from ``signoff sim`` runs of commit 2ae60cf, whose layout is the one in the tree.

.. figure:: spectrum_corners.png

   Output spectrum from fc - 4 fm to fc + 4 fm at each corner, both symbols, relative to each symbol's wanted
   tone, from the tx_wide runs without ripple of commit 80e2ccd. The dashed line is the sideband row's 30 dBc.

.. figure:: sideband_corners.png

   Unwanted sideband at each corner and symbol, from the same runs of commit 80e2ccd.

.. figure:: mismatch_draws.png

   Sideband suppression of the eight transistor mismatch samples at tt (worse symbol) against the model's 1,000
   draws, from the tx_wide and model_yield runs at tt of the CI run of commit 80e2ccd.

.. figure:: shaper_layout.png

   The drawn shaper core, as extracted by the runs of commit 2ae60cf.

.. figure:: model_record.png

   Instantaneous frequency of the model over a pseudo-random data record of 256 symbols in each range (seed
   1625), drawn by ``make record`` on commit b837e79.

Crossings
---------

The locked corners pair slow devices with cold, low supply and high passives, and fast devices with hot, high
supply and low passives. Each block's shortest bench was also run at five crossings that those corners leave out
(ss_hot, ff_cold, ff_hot_low_supply, ss_cold_rc_low and ff_hot_rc_high), on commit cb16c9f, with the shaper as its
extracted core and every other block as schematic. That commit came before the shared bias lines, the longer Gm
tail reference and the I/Q walls in the layout, and the crossings have not been run again on the current netlist.
The worst figure of each row over the five crossings is listed below, and the crossing results give every run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 22 20 12

   * - Row
     - Worst
     - Crossing
     - Limit
     - Met
   * - f0_wide, f0_narrow (of typical)
     - 0.8775 and 1.155
     - ss_hot, ff_hot_low_supply
     - 0.8 to 1.2
     - yes
   * - sideband_wide (dBc)
     - 35.55
     - ff_hot_low_supply
     - at least 30
     - yes
   * - spur_3fm (dBc)
     - -32.45
     - ss_hot
     - at most -24
     - yes
   * - amplitude (mV)
     - 19.53
     - ss_hot
     - at least 10
     - yes
   * - narrow_suppression (dB)
     - 54.47
     - ff_hot_low_supply
     - at least 30
     - yes
   * - spur_3fm_narrow (dBc)
     - -31.7
     - ss_hot
     - at most -24
     - yes
   * - biquad_stability (deg)
     - 38.08
     - ss_hot, ff_hot_rc_high
     - at least 30
     - yes
   * - cmfb_stability (deg)
     - 45.18
     - ff_cold
     - at least 45
     - yes
   * - startup, wide (tone periods)
     - 2.091
     - ff_cold
     - at most 2
     - no

A start-up from a supply ramp (0 to 1.8 V in 2 us with ENABLE low, at tt, wide range) on the same commit read
2.31 tone periods against 2, because pbias, pcas and ncas start from their rails.

Cost
----

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Budget
     - Measured
   * - tx_wide CPU per simulated microsecond, against the first cut (3 us at tt, side by side)
     - 0.5 (aim 0.33)
     - about 0.66 or less (estimate, from 0.955 before the carrier was held)
   * - one tx_wide run (7.45 us, both symbols, extracted core)
     - 8 min of one core
     - 40 to 43 min of wall time with eight runs side by side (CI 80e2ccd), 174,000 to 188,000 points
   * - the whole CI run of commit 80e2ccd on a clean clone, 8 cores
     - 40 min
     - 129.8 min wall, in two parts (see below), 793.1 min of CPU (user 789.0, sys 4.2)
   * - the same on two cores (estimate, not measured)
     - 120 min
     - about 400 min

tx_wide holds the carrier static until a tone period before READY, and lets the step grow to 1 ns until then. Its
runs take about half the points of the deck that ran the carrier from the start (184,877 against 355,988 at tt).
The seventeen whole-circuit runs (three corners, three ripple runs, eight mismatch samples and the three of
model_agreement) still fill three waves of about 42 minutes on eight cores. The same deck took 44 minutes with five
runs side by side on this machine. The CPU of a run depends strongly on the machine: the deck before took 30 to 35
minutes with eight side by side in the CI run of 76628a7, about 2.4 times faster per point than on the day of the
run above. The bench time-outs are twice the slowest runs measured. The levers measured so far are in the note on
the tx_wide CPU time.

The CI run's last step, the shaper's sign-off, stopped with SIGNOFF ERROR, because an earlier run that had been
stopped in the same path had left a build/signoff/shaper folder there. The shaper's ``signoff run`` was then made
alone on the same clone after that folder was removed, and passed in 174 s (499.9 s of CPU). The wall time above
adds the two parts. CI now runs signoff with one job more than the cores, which that run did not. On eight cores
that turns the three waves into two. A clean clone of commit 0f94f09 started nine tx_wide runs at once, and they
had not finished after 52 minutes of wall time (46 minutes of CPU each), against 42 minutes for eight side by side
in the run above. That run was stopped there, so two waves would take 105 minutes or more on this machine that day.

Known limits
------------

These items of the specification and the plan are open. Each stands in the pending list.

- The Q/I gain spread of the baseband chain is 2.89% over the eight draws at tt against the row's 1.7%. The phase
  spread of 0.74 deg is met. Three attempts (mult on every multi-finger device, mirrors resized for matching,
  shared bias lines with a longer Gm tail reference) brought it down from 9.0%, and the remaining spread is in the
  shaper's own devices and the Gm tails.
- The carrier bin reads -30.1 dBc at tt and reaches -6.3 dBc in the mismatch draws, against the plan's carrier
  budget. The static-carrier baseband runs of the same draws show only 0.4 to 3.5 uA of DC at the Gm drains, so
  the leak arises with the carrier running. Its cause has not been found.
- The half-integer floor of the tx_wide spectrum is -57.4 dBc at tt and -49.9 at ss_cold against the plan's
  -65 dBc, which ff_hot meets (-65.2). A reference run at reltol 1e-4 read the same floor, so it is settling of the circuit.
- ripple_spurs is met at ss_cold with 0.8 dB to spare, against a design target of -40 dBc.
- The output amplitude at ss_cold is 12.9 mV, which meets the row's 10 mV but misses the plan's 13 mV budget.
- The narrow-range f0 at ss_cold is 0.797 of its typical value, just outside the 0.8 to 1.2 budget.
- The mixer switch drive at ff_hot was 0.17 V against the 0.2 V budget in the first cut and has not been measured
  again. The bias power read 0.065 mW against its 0.05 mW share in the first cut, and the VCM divider now draws
  twice its current.
- The drawn shaper core is 72,231 um2 against the 0.06 mm2 budget.
- The phase margins come from schematic copies of the shaper path, and only f0 from the extracted core.
- Start-up misses 2 tone periods at the ff_cold crossing (2.09) and after a supply ramp (2.31), and the crossings
  have not been run on the current netlist.
- tx_wide takes about 0.66 of the first cut's CPU per simulated microsecond or less, an estimate, against the 0.5
  target. The clean-clone CI run of 80e2ccd took 129.8 minutes on 8 cores against the 40-minute budget, and would
  take about 400 minutes on two cores at the same speed against the 120 that CI allows. This has not been
  measured on two cores.
- model_yield, a stretch row, reads 96.2% against 99%. It follows the Q/I gain spread above.
