# mudtone

mudtone is a BFSK single-sideband modulator IP for the 401 to 457 MHz MedRadio band of an implanted or wearable
sensor, on SKY130 at 1.62 to 1.98 V and -20 to 85 C. A fixed 416 MHz carrier is moved to fc + fm for a one and to
fc - fm for a zero by quadrature image-reject upconversion. The data bit only swaps the sign of the Q baseband
signal, so the frequency-locked loop that makes the carrier never retunes between symbols. Each path turns its
square-wave input into a 50 mV sine with a gm-C biquad, AC-coupled degenerated Gm stages turn the sines into
currents, a multiplexer of CMOS switches swaps the sign of the Q currents, and 16 LVT switches driven by four 25%-duty carrier
phases commutate the currents into diode-connected PMOS loads. The wide range puts the tone at 1.625 MHz for 6 MHz channels and the narrow
range at 81.25 kHz for 300 kHz channels. Nothing is trimmed.

```
 BBI --> inbuf --> steer --> biquad I (2 x ota_fc, 2 x capbank) --> coupler --> gm I --> mux I (fixed) --+
 BBQ --> inbuf --> steer --> biquad Q (2 x ota_fc, 2 x capbank) --> coupler --> gm Q --> mux Q (sel) ---+
                                                                                                       |
 LO0, LO90, LO180, LO270 ----------------------------------------------------> mixer (16 LVT NMOS) <---+
                                                                                  |
                                                   summer (LVT PMOS diodes) --> OUTP, OUTN
 IBIAS (PTAT), ENABLE, RANGE --> bias (reference currents, Gm tail line, VCM, VBGM, range scaling)
 DATA, RANGE, ENABLE, clk_bb --> ctrl (logic) --> sel, clamp, run, range, READY
```

## Results

The figures below are from the clean-clone CI run of commit 8e4c381 (`signoff run` of the three configurations),
which ended SIGNOFF PASS for all three.
In every bench of `signoff/mudtone.toml` the shaper and the RF core are the extracted cores (Magic's capacitance
extraction with their fingers merged, `build/merged/shaper.spice` and `build/merged/rf_core.spice`), and the bias
block, the input buffers and the rest are schematics, all as transistors, with the logic in Icarus. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and
ff_hot (ff, VDDA 1.98 V, VDDD 1.88 V, 85 C, low). Where a row names both symbols, tx_wide carries them in one run
and the row takes the worse; the figures for DATA = 0 and DATA = 1 follow in brackets. amplitude_narrow takes each
symbol from its own tx_narrow run, which reads the narrow range's wanted tone over three 16-period records of the
running carrier, a third of a tone period apart, so that its beats with the carrier, the image and the 3fm spur
cancel (design note on the narrow-range output amplitude). The datasheet
(`doc/datasheet.rst`) holds the same table with the source and run of every figure, the plots and the known limits.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| function_tt, function (tone_ok) | 1 | 1 | 1 | 1 | yes |
| sideband_wide (dBc, both cores extracted) | at least 30 | 53.5 (53.5, 57.0) | 49.3 (49.3, 54.9) | 54.4 (54.4, 62.6) | yes |
| sideband_mismatch (dBc, worst of 8 samples, both cores extracted) | at least 26 | 39.5 | | | yes |
| narrow_suppression (dB, both cores extracted) | at least 30 | 68.2 | 70.0 | 64.4 | yes |
| spur_3fm (dBc) | at most -24 | -32.0 | -32.2 | -31.1 | yes |
| spur_3fm_narrow (dBc) | at most -24 | -32.6 | -31.3 | -32.0 | yes |
| ripple_spurs (dBc, 20 mV at 812.5 kHz) | at most -30 | -39.6 | -39.0 | -39.9 | yes |
| amplitude (mV peak differential) | at least 10 | 16.4 | 10.8 | 24.8 | yes, 0.8 mV to spare at ss_cold |
| amplitude_narrow (mV peak differential, narrow range, smaller of both symbols, bursts of the running carrier) | at least 10 | 20.5 (20.47, 20.46) | 10.6 (10.58, 10.58) | 36.0 (36.01, 36.01) | yes, 0.6 mV to spare at ss_cold |
| power (mW, VDDA, wide) | at most 1.0 at tt | 0.824 | 0.614 | 1.096 | yes (tt only) |
| carrier_feedthrough (dBc, both symbols) | at most -20 | -39.8 | -41.0 | -38.9 | yes |
| carrier_feedthrough_mismatch (dBc, worst of 8 samples) | at most -20 | -24.2 | | | yes |
| biquad_stability (deg, wide / narrow, schematic copies of the shaper path) | at least 30 | 39.8 / 38.9 | 39.3 / 39.0 | 40.3 / 39.0 | yes |
| cmfb_stability (deg, worst loop, wide / narrow, schematic copies of the shaper path) | at least 45 | 55.9 / 47.0 | 69.4 / 46.8 | 50.7 / 46.8 | yes |
| startup (tone periods, worst node against its value at READY, wide / narrow) | at most 2 | 1.45 / 0.50 | 1.61 / 0.52 | 1.31 / 0.11 | yes |
| powerdown_hold (mV above VDDA, ENABLE low) | at most 400 | 241 | 209 | 265 | yes |
| iq_phase_sigma_wide (deg, 8 samples, carrier static) | at most 1.0 | 0.52 | | | yes |
| iq_gain_sigma_wide (%, 8 samples, carrier static) | at most 1.7 | 1.02 | | | yes |
| sideband_stretch (dBc, stretch) | at least 40 at tt | 53.5 | | | yes |
| model_agreement (dB, model against transistors, worst of 3 samples) | at most 3 | 2.84 (1.13, 2.84, 1.36) | | | yes, 0.16 dB to spare |
| model_yield (%, 1,000 model draws reaching 30 dBc, stretch) | at least 99 | 100.0 | | | yes |

The logic's rows come from the same run. The flow times the routed logic at its own slow and fast corners, and
each row takes the worse of the two; the split between the corners is from `signoff sim` runs of ctrl_flow on
commit 4a160a2, which printed the same worst figures.

| Row | Limit | Figure | Slow | Fast | Met |
|---|---|---|---|---|---|
| ctrl_bench (failed checks) | 0 | 0 | | | yes |
| ctrl_reset (unknown outputs) | 0 | 0 | | | yes |
| ctrl_setup_slack (ns) | at least 0 | 14.39 | 14.39 | 14.81 | yes |
| ctrl_hold_slack (ns) | at least 0 | 0.154 | 0.614 | 0.154 | yes |
| ctrl_route_violations (routing DRC, KLayout DRC of the final GDS and antenna) | 0 | 0 | | | yes |

With the planted fault that inverts the data bit into sel, the same bench fails, and the faults check of that run
caught both planted faults of that configuration; the RF core's two planted faults are caught in
`signoff/rf_core.toml`.

Figures that no row holds, from the same run:

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| f0/fm (loops, wide / narrow, extracted shaper, the RF core's extracted load as an estimate) | 0.940 / 0.877 | 0.857 / 0.716 | 1.001 / 1.043 | 0.8 to 1.2 of the nominal 0.875 |
| floor_dbc (half-integer bins, worse symbol) | -63.1 | -63.0 | -63.7 | -65 or lower |
| sideband of the first tone period after the swap (dBc) | 56.8 | 56.1 | 61.5 | none |
| carrier of the first tone period after the swap (dBc) | -41.2 | -44.1 | -39.7 | none |
| mixer switch drive (mV, VDDD - V(OUT) - VT, shaper_narrow, mean / lowest over the tone) | 340 / 244 | 354 / 305 | 254 / 101 | 200 or more |

The carrier reads -38.9 to -41.0 dBc at the corners. Over the eight mismatch samples it reads -31.2, -29.4, -25.1,
-30.1, -25.7, -24.2, -35.5 and -26.7 dBc (worse symbol). The carrier of a draw is the offset of its Gm pair against
the gate swing. The mismatch draws depend on the order in which Magic lists the extracted devices, so the layout
script keeps that order when only the capacitor units change size. The eight samples read 41.4, 45.2, 47.4, 43.0,
45.1, 44.8, 39.5 and 44.8 dBc of sideband (worse symbol).

The nominal sideband is 49.3 to 54.4 dBc, against 43.9 to 46.2 dBc with the RF core as schematic (CI run of
commit 918d178); the design note on the figures with the drawn RF core compares the two. With the RF core first
extracted the output fell by a third, because its gate and input wiring loaded V2 (7.37 mV at ss_cold, CI run of
commit 1a840dc); the design note on the output amplitude with the drawn RF core has the cause and the fix.

The drawn core (`signoff/shaper.toml`) passes DRC in KLayout's and Magic's decks with no error, LVS matches, and its
area is 79,639 um2. Its layout is plotted in `doc/shaper_layout.png`. The crossings in `doc/crossings.rst` ran on the
netlist of commit 918d178, with the RF core as schematic and three wide-range ish units, and were not run again; the start-up in the narrow range misses at ff_hot with high passives
(3.01 tone periods, see the pending list). A start-up from a supply ramp reads 1.06, 1.93 and 0.94 tone periods at
tt, ss_cold (ramp from 0.4 V) and ff_hot in the wide range on this netlist (startup_ramp runs of commit cc102da); at
ss_cold VBGM settles last, 0.07 periods inside the row.

The drawn RF core (`signoff/rf_core.toml`) passes DRC in both decks, LVS matches, and its LEF is checked. Its bench
feeds the extracted core alone with quadrature sines at fc/64 and reads 55.6, 53.7 and 55.3 dBc of sideband
suppression at tt, ss_cold and ff_hot (rf_sideband at least 30, the plan's rf_sideband_plan at least 45), and the
two planted faults (a carrier line to the wrong phase in the layout, caught by LVS, and the mixer's LO swap in the
schematic and the layout, caught by rf_sideband) are caught, all in the same CI run. On the layout of that
commit `make rf-caps` prints
15.71, 16.40, 16.38 and 14.95 fF on the four carrier lines (0.288 ps of skew with 200 ohm, 0.043 deg) and 186.2,
178.5, 186.3 and 184.0 fF on the Gm drains. Its layout is plotted in `doc/rf_core_layout.png`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | analog blocks and summer |
| VDDD | supply | 1.62 to 1.98 V, within 0.1 V of VDDA | input buffers, logic, switch drivers |
| VSS | ground | 0 V | common |
| LO0, LO90, LO180, LO270 | input | 0 to VDDD | 25%-duty carrier phases at 416 MHz, LOk rising k/360 of a period after LO0 |
| BBI, BBQ | input | 0 to VDDD | square waves at the tone, BBQ a quarter tone period after BBI |
| DATA | input | 0 to VDDD | 1 sends fc + fm, 0 sends fc - fm |
| RANGE | input | 0 to VDDD | 1 wide (fm = 1.625 MHz), 0 narrow (fm = 81.25 kHz) |
| ENABLE | input | 0 to VDDD | 0 powers the analog blocks down and resets the logic; must stay low until both supplies are in range |
| IBIAS | input | 10 uA at 27 C into the pin, proportional to absolute temperature | reference current |
| OUTP, OUTN | output | about VDDA - 0.7 V | differential tone into 0.5 pF per side |
| READY | output | 0 to VDDD | 1 once the output has settled after ENABLE or a range change |

## Sequencing

The logic (`rtl/ctrl.sv`) runs on clk_bb, the buffered BBI. ENABLE low resets it, and the release passes a two-flop
synchroniser. The shaper is then held (run low) and the Gm gates are clamped to VBGM for two tone periods while bias
and common-mode loops settle. On the next rising edge the clamp opens and run rises together, so the coupling
capacitors store only the shaper's offset. Three periods later,
READY rises on the seventh rising clk_bb edge after ENABLE, six to seven tone periods after it.
With ENABLE low, small keep-alive currents from an always-on reference hold the shaper's bias lines, cascodes and
common-mode loops near their running levels, VBGM keeps its running value from an IBIAS-fed replica, the Gm tail
line is pulled low, the clamp is closed whatever the logic holds, and the VCM filter is bypassed. The operating point
is therefore defined at every corner, and the start-up from ENABLE only has to finish what power-down left. VDDA
draws 15.1 uA with ENABLE low at tt (operating point of the startup deck, commit 96012d9), besides the 10 uA
that IBIAS sinks.
For several microseconds after the supplies rise (7.6 us at tt), a timer in the bias block feeds the wide-range
currents into the shaper's bias lines, so that ENABLE raised soon after power-up finds them formed; it draws no
current once it has run out.

DATA passes a two-flop synchroniser, and sel changes on a rising clk_bb edge. The swap acts on the Q Gm drain
currents, so it moves no charge on the coupling capacitors and no load on the biquad. The output settles within a
few carrier periods, and the first tone period after a swap is already a valid symbol.
The RANGE synchroniser is never reset and runs while ENABLE is low. range_q, which sets the capacitor banks and the bias
scaling, is a second synchroniser stage that loads only while the clamp stays closed across a clk_bb edge, so it equals
the pin at release once the pin has been steady for two edges. A later change of range first drops run and READY and
closes the clamp, range_q follows on the next edge, and the sequence restarts from there.

| Output | Meaning |
|---|---|
| sel | 1 crosses the Q pair (DATA = 1, fc + fm) |
| clamp | 1 holds the Gm gates at VBGM; high in every state but running |
| run | 1 lets the square-wave steer drive the biquads |
| range_q | synchronised RANGE, held while running, to the capacitor banks and the bias scaling |
| ready | 1 once the output has settled |

In the transistor decks the logic runs in Icarus through ngspice's d_cosim (`spice/ctrl_logic.spice`), and its
outputs reach the switches through the inbuf gate drivers. The input bridges switch at VDDD/2 with no unknown band,
because an input passing through x is two rising edges in Verilog.

The logic has its own testbench in Icarus (`benches/ctrl/`). A cycle model of the sequence checks every output after
every clk_bb edge and every fall of ENABLE, through directed sequences (release, DATA changes, range changes in each
state, ENABLE dropped in each state) and 40,000 cycles of fixed-seed random stimulus, and flags any change of range_q
while run or READY is high. Unknown outputs are counted from the third clk_bb edge with ENABLE low onwards.
`flow/ctrl/` takes the logic through the stock OpenROAD flow on sky130hd and times the routed layout one corner at a
time with its extracted parasitics and 5% derates: ss at 1.60 V and 100 C with the maximum RC, and ff at 1.95 V and
-40 C with the minimum RC. DATA, RANGE and ENABLE are asynchronous, so only a 20 ns bound on their way to the first
synchroniser stage is timed, and that bound sets the setup slack. The flow's own `make lvs` is not run, because it
fails as installed.

## Model

`model/mudtone.va` is a behavioural model in Verilog-A for OpenVAF, with no events, described with its equations
and parameters in `doc/model.rst`. Each path is a biquad and a pole, each Gm stage a
transconductance with cubic, square and offset terms, the mixer a smooth split of each drain current over its four
switches by the carrier phases, and the summer a conductance. Its parameters are fitted, for each corner and
mismatch draw, to a static-carrier baseband run of the same netlist and draw (`benches/model/baseband_fit.sp`),
never to the whole-circuit run that it is compared with. model_agreement compares the model with tx_wide on three
fixed-seed draws at tt; model_yield takes the I/Q gain and phase spreads of eight static-carrier draws into 1,000
draws of the model. `make record` sends 256 pseudo-random symbols (seed 1625) through the model in both ranges: on
commit b837e79 all 256 landed on the right sideband in both ranges, with the worst symbol at 59.9 dBc (wide) and
34.9 dBc (narrow), and `doc/model_record.png` plots the output's instantaneous frequency.

## Integration

The IP has the ports of the Pins table, in the order of `.subckt mudtone_tx`. VDDA feeds the analog blocks and the
summer, VDDD the input buffers, the logic and the switch drivers, and both share VSS, which is also the substrate.
VDDD may sit up to 0.1 V below VDDA. ENABLE must stay low until both supplies are in range; with ENABLE low the
analog blocks are powered down to 15.1 uA of VDDA at tt, the mixer's p-well and the outputs are held at VDDA, and
the carrier may keep running. IBIAS must be sunk from a PTAT source of 10 uA at 27 C before ENABLE rises. The
carrier lines are 25%-duty phases at VDDD levels, each loading its driver with four 10/0.5 um switch gates and about
16 fF of wiring.

Two cores are drawn, each by its own klayout.db script, and are placed as blocks from their LEF abstracts. The bias
block and the input buffers have no layout yet, and the logic is routed on its own by `make ctrl-flow`.

| View | Target | File |
|---|---|---|
| shaper GDS | `make gds` | `build/gds/shaper.gds` |
| RF core GDS | `make gds` | `build/gds/rf_core.gds` |
| LEF abstracts (Magic's `lef write -hide`) | `make lef` | `build/lef/shaper.lef`, `build/lef/rf_core.lef` |
| extracted netlists, fingers merged | `make extracted` | `build/merged/shaper.spice`, `build/merged/rf_core.spice` |
| Verilog stub, ports and directions only | `make stub` reads it in Yosys under `tests/cases/stub_top.sv` | `rtl/mudtone_tx.v` |

`signoff/shaper.toml` and `signoff/rf_core.toml` check each abstract against its layout (size, pins on their own
nets, every metal covered).

| Part | Area (um2) | Budget |
|---|---|---|
| shaper core, drawn | 79,639 (335.0 x 237.7 um) | 60,000 |
| RF core, drawn | 29,834 (219.8 x 135.7 um) | |
| logic, routed die of `make ctrl-flow` | 2,500 (50 x 50 um) | |
| bias and input buffers | not drawn (1,045 um2 of gate area) | |
| whole IP, drawn parts | 111,973 | 100,000 |

The shaper was not shrunk. Its capacitor array takes 29,400 um2 (21,558 um2 of MIM plate) and its transistor rows
31,600 um2 around 2,760 um2 of diffusion. Letting the idle steer sinks fill gaps in other rows saved 4,074 um2 but
lowered narrow_suppression by 7.6 to 10.0 dB, because the rows are kept whole for I/Q symmetry. The lever left is
the capacitor array stacked over the transistor rows, which needs their routing kept off met3 and met4 below it,
and it is not tried. Both area figures stand in the pending list.

## Use

The tools come with the machine image: ngspice 45 with d_cosim, Icarus Verilog with libvvp, Magic, Netgen and
KLayout, the SKY130 PDK under `PDK_ROOT`, and `signoff`. The Python packages (numpy, spicelib, matplotlib, pytest,
klayout) are installed by the Makefile.

| Command | What it does |
|---|---|
| `make extracted` | Draws the shaper core (`build/gds/shaper.gds`), extracts it with Magic and merges its fingers into `build/merged/shaper.spice`, the netlist that every bench simulates. Seconds |
| `make tx` | Simulates the whole modulator at the typical corner, both symbols in one run, with and without supply ripple, prints every figure and plots the output spectrum to `build/plots/`. Two transients side by side, 10 to 20 minutes |
| `make plots` | Copies the last `make tx` spectrum into `doc/` |
| `make datasheet-plots RUN=build/signoff/mudtone` | Draws the datasheet's plots into `doc/` (spectrum and sideband at each corner, mismatch draws against the model, layout) from the folder of a whole `signoff run`. RUN may instead name several `signoff sim --out` folders, with CORNERS and PLOTS limited to what they hold, and COMMIT names the commit that the runs simulated. Fails when a run, figure or the model's draws are missing. Seconds |
| `make model` | Compiles the behavioural model to `build/model/mudtone.osdi` with OpenVAF. Seconds |
| `make record` | Sends 256 pseudo-random symbols through the model in both ranges in `build/record`, prints the share of symbols on the right sideband and the worst sideband, and plots `doc/model_record.png`. About 15 minutes of CPU |
| `make test` | Builds the logic and runs the measurement code's tests (pytest) |
| `make ctrl-bench` | Builds the logic with its testbench in Icarus and prints the failed checks and unknown outputs. Seconds |
| `make ctrl-flow` | Takes the logic through the OpenROAD flow into `build/flow/`, times it at the slow and fast corners and counts routing DRC, KLayout DRC and antenna violations. About a minute |
| `make sim BENCH=loops CORNER=ss_cold` | One bench at one corner |
| `make signoff` | The whole sign-off of the models configuration |
| `make kit` | Writes `build/kit.spice` for the block testbenches in `benches/blocks`, which run under plain ngspice |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and is judged by it alone. Only a last line
of `SIGNOFF PASS` is signed off. `signoff/mudtone.toml` (kind models) runs every bench at the corners of the locked
rows and holds each figure to the specification, with the drawn shaper extracted and the other blocks as
schematics. `signoff/shaper.toml` (kind analog) checks the drawn core itself: DRC in KLayout's and Magic's decks,
LVS, extraction and the narrow-range row on the extracted core. Every figure not yet met and every part not built
yet stands in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds the logic and the
extracted core from source, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints
the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: bias, inbuf, shaper (two shaper_path instances, with ota_fc and capbank), mux, coupler, gm, mixer, summer, and the levels above them (`mudtone_baseband`, `mudtone_tx`, the logic's bridges in `ctrl_logic`) |
| `model/` | the behavioural model in Verilog-A |
| `mudtone_model/` | the model's decks, parameter fit, agreement and yield commands and the data record |
| `rtl/` | `ctrl.sv`, the reset, clamp and run sequence, READY and the DATA and RANGE synchronisers |
| `flow/` | the logic's OpenROAD configuration, constraints, post-tree repair and timing script (`flow/ctrl/`) |
| `layout/` | the shaper core's klayout.db script, its plot, the finger merge of the extracted netlist and the extraction configuration |
| `benches/` | the sign-off decks (tx_wide, tx_narrow, shaper_narrow, loops, startup, powerdown) and their shared pin drivers; `blocks/` holds the block testbenches, `crossings/` the configuration and script of the crossing runs, `startup_ramp.sp` the supply-ramp start-up, `ctrl/` the logic testbench, `model/` the model's fit, comparison and record decks |
| `mudtone_meas/` | coherent-record measurement code (sideband, floor, carrier, spurs, ripple, I/Q gain and phase, image rejection) |
| `tests/` | the measurement tests, and `faults/` with the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the crossing results, the model's description, the plots and one note for each design failure met |

## Cost

| Item | Target | Measured |
|---|---|---|
| the whole `.ci/run` on a clean clone, 8 cores (CI=true, empty HOME) | 30 min (the specification's aim) | 66.4 min wall for commit 8e4c381, nothing else running |
| its CPU total (user plus sys) | | 478.7 min for 8e4c381 (user 475.5, sys 3.2) |
| the same on two cores (estimate: CPU total over two, not measured) | 120 min | about 240 min for 8e4c381 |
| one tx_wide run at tt against the deck of commit 7984e0c, side by side | 0.6 | 1.04 (1,158 against 1,111 s), and 1.16 with ripple (1,281 against 1,001 s), deck of commit cd171ee with four to six runs beside it |

`.ci/run` prints its wall time and CPU total at its end. The whole-circuit transient is where the time goes: the
seventeen whole-circuit runs (three corners, three ripple runs, eight mismatch samples and the three of
model_agreement) took 22 to 30 minutes each, side by side on eight cores, in the CI run of 8e4c381, and the six
tx_narrow runs 2.6 to 3.3 minutes. With the RF core extracted the CPU total grew from 356.1 min (commit 918d178,
RF core schematic) to 499.9 min (commit ec7ce43): the extracted core adds about 500 capacitors and their nodes to every whole-circuit run. tx_wide holds
the carrier static until a tone period before READY, and its second record now starts sixteen carrier periods
after the swap instead of a tone period, which takes about 0.94 tone periods of carrier off each run. KLU was tried
on the merged circuit and rejected: at tt it took 208,509 points against 192,132 and moved the first period after
the swap by 0.49 dB, and at ss_cold its operating point still needs true gmin stepping. Neither target is met, and
both stand in the pending list. The next levers are the devices that are evaluated at every carrier step without
taking part in the carrier path (the 86 input-buffer transistors and the 72 capacitor-bank switches), and the
eight carrier-source breakpoints in every carrier period. The cost note in `doc/notes/` has the measurements.
