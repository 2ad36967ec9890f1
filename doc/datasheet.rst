mudtone datasheet
=================

mudtone is a BFSK single-sideband modulator IP for the 401 to 457 MHz MedRadio band of an implanted or wearable
sensor, on SKY130 at 1.62 to 1.98 V and -20 to 85 C. A fixed 416 MHz carrier is moved to fc + fm for a one and to
fc - fm for a zero by quadrature image-reject upconversion. The data bit only swaps the sign of the Q baseband
signal, so the frequency-locked loop that makes the carrier never retunes between symbols. Each path turns its
square-wave input into a 50 mV sine with a gm-C biquad, AC-coupled degenerated Gm stages turn the sines into
currents, a multiplexer of CMOS switches swaps the sign of the Q currents, and 16 LVT switches driven by four 25%-duty carrier
phases commutate the currents into diode-connected PMOS loads. The wide range puts the tone at 1.625 MHz for 6 MHz
channels and the narrow range at 81.25 kHz for 300 kHz channels. Nothing is trimmed.

::

   BBI --> inbuf --> steer --> biquad I (2 x ota_fc, 2 x capbank) --> coupler --> gm I --> mux I (fixed) --+
   BBQ --> inbuf --> steer --> biquad Q (2 x ota_fc, 2 x capbank) --> coupler --> gm Q --> mux Q (sel) ---+
                                                                                                         |
   LO0, LO90, LO180, LO270 ----------------------------------------------------> mixer (16 LVT NMOS) <---+
                                                                                    |
                                                     summer (LVT PMOS diodes) --> OUTP, OUTN
   IBIAS (PTAT), ENABLE, RANGE --> bias (reference currents, Gm tail line, VCM, VBGM, range scaling)
   DATA, RANGE, ENABLE, clk_bb --> ctrl (logic) --> sel, clamp, run, range, READY

The multiplexer follows the Gm stages, although the specification places it ahead of them. The coupler stores each
path's shaper offset when the clamp opens. A swap ahead of the coupler puts twice that offset on the Q Gm gates
after every symbol change (a carrier of -6.3 dBc in a mismatch draw of commit 939415b), and a swap at the Gm gates
shares the gate charge with the other coupling capacitor at every change. After the Gm stages both sides of each
switch are low-impedance current nodes, so the swap moves no stored charge. The I path carries a copy of the
multiplexer whose switches never change, so that all four Gm drains see the same load.

Each multiplexer switch is an LVT PMOS with an NMOS half whose gate sits on VDDD. The PMOS alone works near its
threshold at ss_cold, where its drop followed VDDA ripple and cost about 14% of the output. The Gm input pair is
w=2.4 l=0.7 (40 fingers) and each coupling capacitor is 4 pF, so the pair's offset, which sets the carrier of a
mismatch draw, is 3 dB lower than with l=0.35. The coupler is four times the plan's 1 pF (about 7,900 um2 of MIM in
all). About 1.5 pF would only have kept the gate swing of the shorter pair (0.81 of V2), and at 4 pF the gates see
0.92 of V2. The price is load on V2 (0.34 pF a node against 0.21 pF), which lowers V2 by 8% and the wide-range f0
at ss_cold by about 2% (design note on the carrier of the mismatch draws).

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
capacitors store only the shaper's offset. Three periods later,
READY rises on the seventh rising clk_bb edge after ENABLE, six to seven tone periods after it.

With ENABLE low, small keep-alive currents from an always-on reference hold the shaper's bias lines, cascodes and
common-mode loops near their running levels, VBGM keeps its running value from an IBIAS-fed replica, the Gm tail
line is pulled low, the clamp is closed whatever the logic holds, and the VCM filter is bypassed. The operating point
is therefore defined at every corner, and the start-up from ENABLE only has to finish what power-down left. VDDA
draws 15.1 uA with ENABLE low at tt (operating point of the startup deck, commit 96012d9), besides the 10 uA
that IBIAS sinks.

For several microseconds after the supplies rise (7.6 us at tt), a timer in the bias block feeds the wide-range
currents into ish and isq, so that ENABLE raised soon after power-up finds the bias lines formed. Once the timer has
run out it draws no current, and the ENABLE-low draw is unchanged (15.1 uA at tt, commit 4a72e8d).

DATA passes a two-flop synchroniser, and sel changes on a rising clk_bb edge. The swap acts on the Q Gm drain
currents, so it moves no charge on the coupling capacitors and no load on the biquad. The output settles within a
few carrier periods, and the first tone period after a swap is already a valid symbol.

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

The figures below are from the clean-clone CI run of commit 918d178, which ran ``signoff run`` on both
configurations and ended SIGNOFF PASS for both, with the RF core as schematic. The RF core has since been drawn
and extracted, the wide-range OTA bias raised and the narrow-range capacitor units resized. The clean-clone CI
run of commit ec7ce43 with both cores extracted gives the main figures in the section on the drawn RF core below,
that of commit 8e4c381 every row in the README's results table, and this table was not regenerated from either.
The amplitude_narrow row is from the clean-clone CI run of commit 8e4c381. The source column says what was simulated:

- extracted core: the shaper as Magic's capacitance extraction with its fingers merged, every other block as a
  transistor schematic, and the logic in Icarus
- schematic: every block as a transistor schematic
- model: the behavioural Verilog-A model
- logic: the logic's RTL in Icarus, or its routed netlist from the stock OpenROAD flow

Where a row names both symbols, tx_wide carries them in one run and the row takes the worse. The figures for
DATA = 0 and DATA = 1 follow in brackets. The split of the logic's slacks between the slow and fast corners is from
``signoff sim`` runs of ctrl_flow on commit 4a160a2, which printed the same worst figures. The data record is from
``make record`` on commit b837e79, with 256 pseudo-random symbols (seed 1625) in each range.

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
     - CI 918d178
   * - sideband_wide (dBc)
     - at least 30
     - 44.5 (44.5, 45.6)
     - 43.9 (43.9, 45.1)
     - 46.2 (46.2, 48.9)
     - yes
     - extracted core
     - CI 918d178
   * - sideband_mismatch (dBc, worst of 8 samples)
     - at least 26
     - 35.7
     -
     -
     - yes
     - extracted core
     - CI 918d178
   * - narrow_suppression (dB)
     - at least 30
     - 67.7
     - 72.4
     - 64.3
     - yes
     - extracted core
     - CI 918d178
   * - spur_3fm (dBc)
     - at most -24
     - -33.0
     - -32.0
     - -33.8
     - yes
     - extracted core
     - CI 918d178
   * - spur_3fm_narrow (dBc)
     - at most -24
     - -32.7
     - -31.3
     - -33.3
     - yes
     - extracted core
     - CI 918d178
   * - ripple_spurs (dBc, 20 mV at 812.5 kHz on VDDA)
     - at most -30
     - -38.3
     - -40.8
     - -39.4
     - yes
     - extracted core
     - CI 918d178
   * - amplitude (mV peak differential)
     - at least 10
     - 18.4
     - 11.2
     - 30.5
     - yes
     - extracted core
     - CI 918d178
   * - amplitude_narrow (mV peak differential, narrow range, smaller of both symbols)
     - at least 10
     - 20.5 (20.47, 20.46)
     - 10.6 (10.58, 10.58)
     - 36.0 (36.01, 36.01)
     - yes
     - both cores extracted
     - CI 8e4c381
   * - power (mW, VDDA, wide range)
     - at most 1.0 at tt
     - 0.763
     - 0.562
     - 1.014
     - yes (tt only)
     - extracted core
     - CI 918d178
   * - carrier_feedthrough (dBc, both symbols)
     - at most -20
     - -43.6 (-44.4, -43.6)
     - -41.5 (-44.5, -41.5)
     - -42.3 (-42.3, -42.3)
     - yes
     - extracted core
     - CI 918d178
   * - carrier_feedthrough_mismatch (dBc, worst of 8 samples)
     - at most -20
     - -24.1
     -
     -
     - yes
     - extracted core
     - CI 918d178
   * - biquad_stability (deg, wide / narrow)
     - at least 30
     - 38.2 / 38.8
     - 37.8 / 38.9
     - 38.6 / 38.8
     - yes
     - schematic
     - CI 918d178
   * - cmfb_stability (deg, worst loop, wide / narrow)
     - at least 45
     - 49.1 / 47.0
     - 57.4 / 46.8
     - 47.3 / 46.8
     - yes
     - schematic
     - CI 918d178
   * - startup (tone periods, worst node against its value at READY, wide / narrow)
     - at most 2
     - 1.14 / 0.50
     - 1.23 / 0.52
     - 1.05 / 0.11
     - yes
     - extracted core
     - CI 918d178
   * - powerdown_hold (mV above VDDA, ENABLE low)
     - at most 400
     - 301
     - 262
     - 327
     - yes
     - extracted core
     - CI 918d178
   * - iq_phase_sigma_wide (deg, 8 samples, carrier static)
     - at most 1.0
     - 0.66
     -
     -
     - yes
     - extracted core
     - CI 918d178
   * - iq_gain_sigma_wide (%, 8 samples, carrier static)
     - at most 1.7
     - 1.06
     -
     -
     - yes
     - extracted core
     - CI 918d178
   * - sideband_stretch (dBc, stretch)
     - at least 40 at tt
     - 44.5
     -
     -
     - yes
     - extracted core
     - CI 918d178
   * - model_agreement (dB, model against transistors, 3 samples)
     - at most 3
     - 1.83 (0.16, 1.83, 0.47)
     -
     -
     - yes
     - model and extracted core
     - CI 918d178
   * - model_yield (%, 1,000 draws at 30 dBc, stretch)
     - at least 99
     - 100.0
     -
     -
     - yes
     - model
     - CI 918d178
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
     - CI 918d178
   * - ctrl_reset (unknown outputs after reset)
     - 0
     - 0
     -
     -
     - yes
     - logic
     - CI 918d178
   * - ctrl_setup_slack (ns, slow and fast corners, 5% derate)
     - at least 0
     - 14.39 (slow 14.39, fast 14.81)
     -
     -
     - yes
     - logic
     - CI 918d178
   * - ctrl_hold_slack (ns, slow and fast corners, 5% derate)
     - at least 0
     - 0.154 (slow 0.614, fast 0.154)
     -
     -
     - yes
     - logic
     - CI 918d178
   * - ctrl_route_violations
     - 0
     - 0
     -
     -
     - yes
     - logic
     - CI 918d178

The model's parameters are fitted to a static-carrier baseband run of the same netlist and draw, never to the run
it is compared with (the model's description gives the fit). The model's deck runs its carrier from time zero,
because a carrier started a tone period before READY left the model's image drifting for about three tone
periods, which the transistors do not show (design note on the model's image drift). model_yield used spreads of
1.06% (Q/I gain) and 0.66 deg (phase) from eight static-carrier draws at tt.

amplitude_narrow is read by tx_narrow, the whole modulator in the narrow range with both cores extracted and each
symbol in its own run. A record of whole tone periods would hold 5,120 carrier periods a period, so the carrier
stays static (LO0 high) but for three bursts of 25 carrier periods, a third of a tone period apart, from 2.1 tone
periods after READY. The figure is the root mean square of the peak differential component at the carrier over
16 periods of each burst, in which the wanted tone's beats with the carrier, the image and the 3fm spur cancel. A
run with the carrier running for a quarter of a tone period at ss_cold read within 0.15% of it (design note on the
narrow-range output amplitude).

The power row holds at tt alone, so the 1.014 mW at ff_hot does not miss it. The stability rows open the loops on
schematic copies of the shaper path, and the loops were not opened inside the extracted core, so their
margins are schematic figures.

The figures below are printed by the same runs but held by no row.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - f0/fm, wide / narrow (loops, extracted core, CI 8e4c381)
     - 0.940 / 0.877
     - 0.857 / 0.716
     - 1.001 / 1.043
     - 0.8 to 1.2 of the nominal 0.875
   * - floor_dbc (half-integer bins, worse symbol, extracted core)
     - -58.3
     - -48.4
     - -64.6
     - -65 or lower
   * - carrier_dbc of the first tone period after the swap
     - -43.3
     - -41.2
     - -42.0
     - none
   * - sideband_dbc of the first tone period after the swap
     - 46.0
     - 45.5
     - 49.0
     - none
   * - mixer switch drive (mV, VDDD - V(OUT) - VT, shaper_narrow, narrow range)
     - 465
     - 498
     - 328
     - 200 or more

Carrier
~~~~~~~

The carrier bin reads -43.6, -41.5 and -42.3 dBc at tt, ss_cold and ff_hot with no mismatch, and the two symbols
agree within 3 dB. It comes from the DC that each path carries into the mixer: the coupler stores V2 when the clamp
opens, and the running mean of V2 sits slightly below that value, so the Gm gates carry a fraction of a millivolt of
DC. Before the power-down state was defined, the shaper left power-down with differential charge that rang through
the clamp interval, and the carrier read -30.1 and -26.0 dBc at tt and ss_cold (design note on the clamp-release
carrier).

Over the eight mismatch draws at tt the carrier reads -37.2, -36.6, -24.1, -35.5, -31.4, -32.3, -29.2 and
-44.3 dBc (worse symbol), and the two symbols of a draw agree within 4.5 dB, because the swap follows the Gm
stages. The spread is the offset of the Gm pairs. With the pair at w=2.4 l=0.7 and the 4 pF coupler it is 3 dB
lower against the gate swing than with l=0.35 and 1 pF, where the worst draw read -17.2 dBc (CI run of commit
e1a4cfc). The draws depend on the device list, so those of this netlist are not the draws of that run. With the
swap ahead of the coupler the symbol after a swap read up to -6.3 dBc (CI run of commit 939415b).

The eight mismatch samples read 39.7, 43.4, 39.4, 36.1, 35.7, 35.9, 41.4 and 43.6 dBc of sideband suppression
(worse symbol). The nominal sideband fell from 52.3 to 57.3 dBc (tx_wide runs of commit f3090a1) to 43.9 to
46.2 dBc once the idle steer sinks were drawn, because the routing now loads the I path's integrator nodes with 6 to
14 fF more than the Q path's (design note on the leading path after the idle steer rows).

The drawn core passes DRC in KLayout's and Magic's decks with no error, and LVS matches. Its area is 79,639 um2.

Drawn RF core
~~~~~~~~~~~~~

The RF core (both couplers, Gm stages and multiplexers, the mixer and the summer) is drawn by ``layout/rf_core.py``
in 219.8 x 135.7 um (29,834 um2). In the clean-clone CI run of commit ec7ce43 it passes DRC in KLayout's and
Magic's decks, LVS matches, its LEF abstract is checked, and both planted faults are caught. Its own bench feeds
the extracted core with quadrature sines at fc/64 through the shaper's output impedance:

.. list-table::
   :header-rows: 1

   * - Figure (RF core extracted, CI run of commit ec7ce43)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - rf_sideband, rf_sideband_plan (dBc)
     - 55.6
     - 53.7
     - 55.3
     - 30, and the plan's 45
   * - sideband_wide, whole circuit (dBc)
     - 54.7
     - 50.1
     - 54.6
     - 30
   * - carrier_feedthrough, whole circuit (dBc)
     - -39.9
     - -41.0
     - -39.0
     - -20
   * - amplitude, whole circuit (mV)
     - 16.4
     - 10.7
     - 24.7
     - 10

On the layout of commit ec7ce43 ``make rf-caps`` prints 15.71, 16.40, 16.38 and 14.95 fF on the carrier lines LO0 to LO270, a spread that gives
0.288 ps of skew with 200 ohm (0.043 deg at 416 MHz), and 186.2, 178.5, 186.3 and 184.0 fF on the Gm drains
mip, min, mqp and mqn. The first extracted core lost a third of the output, because its gate and input wiring
loaded V2; a ground shield between the p and n gate tracks and five wide-range ish units instead of three put it
back (design note on the output amplitude with the drawn RF core). The design note on the whole-circuit figures
with the drawn RF core sets the sideband, carrier and mismatch runs against those with the schematic core.

.. figure:: rf_core_layout.png

   The drawn RF core of commit ec7ce43: the coupling capacitors on top, the Gm tails under them, the Gm pairs, and
   the last tier with the mixer in its deep n-well, the multiplexers, the coupler wells, the summer and the
   degeneration resistors.

Plots
-----

``make datasheet-plots RUN=build/signoff/mudtone`` draws the plots below from the folder of a whole sign-off run.
It also takes several ``signoff sim --out`` folders in RUN, together with CORNERS and PLOTS for the corners and
plots that they hold, and COMMIT for the commit that the runs simulated. The spectrum, sideband and mismatch
plots below were drawn from the folder of the CI run of commit 918d178 in the results table, and the layout plot
from the layout of commit e1a4cfc, which is the same drawn core.

.. figure:: spectrum_corners.png

   Output spectrum from fc - 4 fm to fc + 4 fm at each corner, both symbols, relative to each symbol's wanted
   tone, from the tx_wide runs without ripple of commit 918d178. The dashed line is the sideband row's 30 dBc.

.. figure:: sideband_corners.png

   Unwanted sideband at each corner and symbol, from the same runs of commit 918d178.

.. figure:: mismatch_draws.png

   Sideband suppression of the eight transistor mismatch samples at tt (worse symbol) against the model's 1,000
   draws, from the tx_wide and model_yield runs at tt of the CI run of commit 918d178.

.. figure:: shaper_layout.png

   The drawn shaper core of commit 5329eb2.

.. figure:: model_record.png

   Instantaneous frequency of the model over a pseudo-random data record of 256 symbols in each range (seed
   1625), drawn by ``make record`` on commit b837e79.

Crossings
---------

The locked corners pair slow devices with cold, low supply and high passives, and fast devices with hot, high
supply and low passives. Each block's shortest bench was also run at five crossings that those corners leave out
(ss_hot, ff_cold, ff_hot_low_supply, ss_cold_rc_low and ff_hot_rc_high), on the netlist of commit 918d178 (runs
beside its CI run, the document generated on commit 8368b4f), with the shaper as its extracted core and every
other block as schematic. The worst figure of each row over the five crossings is listed below, and the crossing
results give every run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 22 20 12

   * - Row
     - Worst
     - Crossing
     - Limit
     - Met
   * - f0_wide, f0_narrow (of typical)
     - 0.8868 and 1.16
     - ss_hot, ff_hot_low_supply
     - 0.8 to 1.2
     - yes
   * - sideband_wide (dBc)
     - 44.03
     - ff_hot_rc_high
     - at least 30
     - yes
   * - spur_3fm (dBc)
     - -31.84
     - ss_hot
     - at most -24
     - yes
   * - amplitude (mV)
     - 15.65
     - ss_hot
     - at least 10
     - yes
   * - narrow_suppression (dB)
     - 61.59
     - ss_hot
     - at least 30
     - yes
   * - spur_3fm_narrow (dBc)
     - -32.29
     - ff_hot_rc_high
     - at most -24
     - yes
   * - biquad_stability (deg)
     - 37.92
     - ss_hot
     - at least 30
     - yes
   * - cmfb_stability (deg)
     - 45.53
     - ff_cold
     - at least 45
     - yes
   * - startup, wide (tone periods)
     - 1.335
     - ss_hot
     - at most 2
     - yes
   * - startup, narrow (tone periods)
     - 3.006
     - ff_hot_rc_high
     - at most 2
     - no

The narrow-range start-up at ff_hot_rc_high is set by V1's common mode, which steps 12.5 mV when the shaper is
released at three tone periods and settles within 0.01 periods, 0.5 mV outside the 1% band; every other node has
settled by 0.11 periods (the release step was traced from a rerun of the bench's deck). The shaper_narrow run at
ss_hot prints a Gm tail cascode margin of -16 mV, so that cascode leaves saturation there.

A start-up from a supply ramp (0 to VDD in 2 us with ENABLE low, ENABLE about 1 us later) reads 0.83, 0.95 and
0.73 tone periods at tt, ss_cold and ff_hot in the wide range and 0.12 at tt in the narrow range (startup_ramp runs
of commit 4a72e8d, output common mode compared instantaneously), against 2.28 at tt before the supply-up timer
(commit 5f009fc). On the netlist of commit 918d178, with the output common mode judged by its tone-period mean, it
reads 1.06, 1.93 and 0.94 at tt, ss_cold and ff_hot in the wide range and 0.50 at tt in the narrow range
(``signoff sim`` runs of startup_ramp on commit cc102da, which has the same netlist). At ss_cold VBGM settles last,
0.07 periods inside the row: V2's common mode falls from 1.04 to 0.97 V after the release and pulls the clamped
gates through the 4 pF coupling capacitors, four times the charge of the 1 pF coupler of commit 4a72e8d. At ss_cold
the ramp starts from 0.4 V, because the operating point at zero supplies does not solve there.

Cost
----

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Target
     - Measured
   * - the whole CI run on a clean clone, 8 cores
     - 30 min
     - 55.0 min (918d178, with two to three crossing runs beside it)
   * - its CPU total (user plus sys)
     - none
     - 356.1 min (918d178)
   * - the same on two cores (estimate: CPU total over two, not measured)
     - 120 min
     - about 178 min (918d178)
   * - one tx_wide run against the deck of commit 7984e0c, side by side
     - 0.6
     - 1.04 at tt, 1.16 with ripple (deck of cd171ee)

The seventeen whole-circuit runs (three corners, three ripple runs, eight mismatch samples and the three of
model_agreement) take two waves of about 26 minutes with nine runs side by side on eight cores. tx_wide holds the
carrier static until a tone period before READY and starts its second record sixteen carrier periods after the
swap. KLU was tried on the present circuit and is not used: at tt it took more points than the default solver and
moved a figure by 0.49 dB, and at ss_cold its operating point still needs true gmin stepping. The levers measured so
far are in the note on the tx_wide CPU time.

Known limits
------------

These items of the specification and the plan are open. Each stands in the pending list.

- ripple_spurs reads -38.3, -40.8 and -39.4 dBc against the plan's -40 dBc target (the row's -30 dBc is met). At tt
  the ripple enters through the mixer switch drive, whose carrier levels follow VDDD while the switch sources follow
  VDDA. The OTA tails keep 60 to 72 mV above saturation at ss_cold against the plan's 0.1 V.
- The output amplitude at ss_cold is 11.2 mV, which meets the row's 10 mV but misses the plan's 13 mV budget.
- The half-integer floor of the tx_wide spectrum is -58.3 dBc at tt and -48.4 dBc at ss_cold against the plan's
  -65 dBc.
- The bias block draws 0.074 mW at tt against its 0.05 mW share (block run before the supply-up timer and the
  self-cascode reference sinks, not measured again).
- The drawn shaper core is 79,639 um2 against the 0.06 mm2 budget.
- The phase margins are from schematic copies of the shaper path. Opened inside the extracted shaper core, the first
  OTA's common-mode loop fails the 45 deg row in the narrow range at tt, ss_cold and ff_hot.
- At the ff_hot crossing with high passives the narrow-range start-up reads 3.01 tone periods, because V1's common
  mode steps 12.5 mV at the release, 0.5 mV outside the 1% band.
- At ss_cold the supply-ramp start-up is simulated from 0.4 V, because the operating point at zero supplies does
  not solve.
- KLU is not used (see Cost), and CI misses its 30-minute aim on eight cores and, by its CPU total, the 120 minutes
  that a two-core machine allows.
- The RF core is drawn, but the drawn parts of the IP take 111,973 um2 against the plan's 0.1 mm2.
- At ff_hot the mixer switch drive falls to 101 mV at the tone peak in the narrow range against the plan's 0.2 V
  (mean 254 mV, CI 8e4c381).
- The figures of this list that name commit 918d178 are from before the RF core was extracted; the README's
  results table and pending list hold the figures of commit 8e4c381 (ripple_spurs -39.6, -39.0 and -39.9 dBc,
  amplitude 10.8 mV at ss_cold, floor -63.1 to -63.0 dBc, CI 66.4 min of wall time and 478.7 CPU-min).
- The crossings were not run again with the RF core extracted.
- model_agreement holds on the three fixed-seed draws, but on the draws of a layout that Magic extracted in
  another device order its first draw read 4.23 dB against 3 dB. The gap is consistent with the RF core's own
  image, which the model does not carry.
