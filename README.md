# mudtone

mudtone is a BFSK single-sideband modulator IP for the 401 to 457 MHz MedRadio band of an implanted or wearable
sensor, on SKY130 at 1.62 to 1.98 V and -20 to 85 C. A fixed 416 MHz carrier is moved to fc + fm for a one and to
fc - fm for a zero by quadrature image-reject upconversion. The data bit only swaps the sign of the Q baseband
signal, so the frequency-locked loop that makes the carrier never retunes between symbols. Each path turns its
square-wave input into a 50 mV sine with a gm-C biquad, a PMOS multiplexer swaps the Q sign, AC-coupled degenerated
Gm stages turn the sines into currents, and 16 LVT switches driven by four 25%-duty carrier phases commutate those
currents into diode-connected PMOS loads. The wide range puts the tone at 1.625 MHz for 6 MHz channels and the narrow
range at 81.25 kHz for 300 kHz channels. Nothing is trimmed.

```
 BBI --> inbuf --> steer --> biquad I (2 x ota_fc, 2 x capbank) --> mux I (fixed) --> coupler --> gm I --+
 BBQ --> inbuf --> steer --> biquad Q (2 x ota_fc, 2 x capbank) --> mux Q (sel) ---> coupler --> gm Q --+
                                                                                                       |
 LO0, LO90, LO180, LO270 ----------------------------------------------------> mixer (16 LVT NMOS) <---+
                                                                                  |
                                                   summer (LVT PMOS diodes) --> OUTP, OUTN
 IBIAS (PTAT), ENABLE, RANGE --> bias (reference currents, VCM, VBGM, range scaling)
 DATA, RANGE, ENABLE, clk_bb --> ctrl (logic) --> sel, clamp, run, range, READY
```

## Results

The figures below are from the clean-clone CI run of commit 80e2ccd (`signoff run` of both configurations, the
shaper's made apart on the same clone as told under Cost), in which tx_wide holds the carrier static until a tone period before READY. In every bench of `signoff/mudtone.toml`
the shaper is the extracted core (Magic's capacitance extraction with its fingers merged,
`build/merged/shaper.spice`) and every other block is a schematic, all as transistors, with the logic in Icarus.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Where a row
names both symbols, tx_wide carries them in one run and the row takes the worse; the figures for DATA = 0 and
DATA = 1 follow in brackets. The datasheet (`doc/datasheet.rst`) holds the same table with the source and run of
every figure, the crossings, the plots at each corner and the known limits.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| function_tt, function (tone_ok) | 1 | 1 | 1 | 1 | yes |
| sideband_wide (dBc, extracted core) | at least 30 | 61.9 (61.9, 66.3) | 56.0 (59.9, 56.0) | 58.0 (58.0, 60.9) | yes |
| sideband_mismatch (dBc, worst of 8 samples, extracted core) | at least 26 | 29.3 | | | yes |
| narrow_suppression (dB, extracted core) | at least 30 | 61.0 | 59.5 | 62.7 | yes |
| spur_3fm (dBc) | at most -24 | -33.7 | -32.5 | -33.8 | yes |
| spur_3fm_narrow (dBc) | at most -24 | -32.4 | -31.2 | -33.0 | yes |
| ripple_spurs (dBc, 20 mV at 812.5 kHz) | at most -30 | -35.8 | -30.8 | -39.8 | yes, 0.8 dB to spare at ss_cold |
| amplitude (mV peak differential) | at least 10 | 22.3 | 12.9 | 34.3 | yes |
| power (mW, VDDA, wide) | at most 1.0 at tt | 0.709 | 0.526 | 1.015 | yes (tt only) |
| biquad_stability (deg, wide / narrow) | at least 30 | 38.2 / 38.8 | 37.8 / 38.9 | 38.6 / 38.8 | yes |
| cmfb_stability (deg, worst loop, wide / narrow) | at least 45 | 48.5 / 48.2 | 55.9 / 48.1 | 47.0 / 48.1 | yes |
| startup (tone periods, worst node, wide / narrow) | at most 2 | 1.87 / 0.27 | 1.85 / 0.30 | 1.92 / 0.25 | yes |
| powerdown_hold (mV above VDDA, ENABLE low) | at most 400 | 311 | 273 | 349 | yes |
| iq_phase_sigma_wide (deg, 8 samples, carrier static) | at most 1.0 | 0.74 | | | yes |
| iq_gain_sigma_wide (%, 8 samples, carrier static) | at most 1.7 | 2.89 | | | no |
| sideband_stretch (dBc, stretch) | at least 40 at tt | 61.9 | | | yes |
| model_agreement (dB, model against transistors, worst of 3 samples) | at most 3 | 2.08 (0.146, 1.63, 2.08) | | | yes |
| model_yield (%, 1,000 model draws reaching 30 dBc, stretch) | at least 99 | 96.2 | | | no (stretch) |

The logic's rows come from the same run. The flow times the routed logic at its own slow
and fast corners, and each row takes the worse of the two; the split between the corners is from `signoff sim` runs
of ctrl_flow on commit 4a160a2, which printed the same worst figures.

| Row | Limit | Figure | Slow | Fast | Met |
|---|---|---|---|---|---|
| ctrl_bench (failed checks) | 0 | 0 | | | yes |
| ctrl_reset (unknown outputs) | 0 | 0 | | | yes |
| ctrl_setup_slack (ns) | at least 0 | 14.39 | 14.39 | 14.81 | yes |
| ctrl_hold_slack (ns) | at least 0 | 0.154 | 0.614 | 0.154 | yes |
| ctrl_route_violations (routing DRC, KLayout DRC of the final GDS and antenna) | 0 | 0 | | | yes |

With the planted fault that inverts the data bit into sel, the same bench reads 34,868 failed checks. The startup
run at tt on the same logic reads 1.87 tone periods (wide) and 0.27 (narrow), as before the change of range_q.

Figures that no row holds, from the same run:

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| f0/fm (loops, wide / narrow, extracted core) | 0.822 / 0.839 | 0.735 / 0.669 | 0.896 / 1.003 | 0.8 to 1.2 of the nominal 0.875 |
| floor_dbc (half-integer bins, worse symbol) | -57.4 | -49.9 | -65.2 | -65 or lower |
| carrier_dbc (bin at fc, worse symbol) | -30.1 | -26.0 | -33.7 | datasheet figure |

The eight mismatch samples read 39.2, 38.3, 41.4, 52.4, 29.3, 49.9, 40.7 and 39.8 dBc (worse symbol). The
static-carrier baseband runs of the same draws gave I/Q gain errors from -2.2 to 7.1% and phase errors from -1.1 to
1.1 deg at the Gm drains. The carrier bin of those draws reaches -6.3 dBc, which is not understood yet. The mismatch
samples against the model's 1,000 draws are plotted in `doc/mismatch_draws.png`, from the same run.

Before the carrier was held, the CI run of commit 7e9f88f read the same figures within 0.4 dB and 0.01 mW, except
the first record's sideband at tt (58.7 dBc, an image below the run's own floor), sideband_wide at ff_hot (56.3 dBc)
and the floor (-57.0, -49.5 and -63.8 dBc). The model's agreement read 0.634 dB at worst in the CI run of commit 76628a7.
With the held carrier the first record (DATA = 0) of the second and third draws reads 1.63 and 2.08 dB, while
the second record stays within 0.64 dB. Which side moved more, model or transistors, was not examined.

The output spectrum of the tt run (both records) is plotted in `doc/spectrum_tx_wide.png`. The power-down
excursion is a spike on DUMP at the first carrier edge. In powerdown runs of commit cb16c9f, with the same hold
switches, DUMP stayed within 74 mV (tt) and 87 mV (ff_hot) of VDDA over the last 80 carrier periods before ENABLE,
with its mean within 0.2 mV; the first cut pumped it to 2.07 V on average at VDDA = 1.8 V.

The drawn core (`signoff/shaper.toml`) passes DRC in KLayout's and Magic's decks with no error, LVS matches, and its
area is 72,231 um2. Its layout is plotted in `doc/shaper_layout.png`. The crossings and the start-up from a supply
ramp are recorded in `doc/crossings.rst`; they ran on commit cb16c9f, before the last changes to the bias lines, the
Gm tail and the layout, and one crossing (ff_cold, start-up 2.09 tone periods) missed.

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
capacitors store only the shaper's offset. READY rises three periods later, about six tone periods after ENABLE.
DATA passes a two-flop synchroniser, and sel changes on a rising clk_bb edge. The swap moves the Gm coupling
capacitors from one V2 node to the other, and the biquad rings down for about a tone period after it.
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
and parameters in `doc/model.rst`. Each path is a biquad and a pole, the multiplexer the sign of Q, each Gm stage a
transconductance with cubic, square and offset terms, the mixer a smooth split of each drain current over its four
switches by the carrier phases, and the summer a conductance. Its parameters are fitted, for each corner and
mismatch draw, to a static-carrier baseband run of the same netlist and draw (`benches/model/baseband_fit.sp`),
never to the whole-circuit run that it is compared with. model_agreement compares the model with tx_wide on three
fixed-seed draws at tt; model_yield takes the I/Q gain and phase spreads of eight static-carrier draws into 1,000
draws of the model. `make record` sends 256 pseudo-random symbols (seed 1625) through the model in both ranges: on
commit b837e79 all 256 landed on the right sideband in both ranges, with the worst symbol at 59.9 dBc (wide) and
34.9 dBc (narrow), and `doc/model_record.png` plots the output's instantaneous frequency.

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
| `benches/` | the sign-off decks (tx_wide, shaper_narrow, loops, startup, powerdown) and their shared pin drivers; `blocks/` holds the block testbenches, `crossings/` the configuration and script of the crossing runs, `startup_ramp.sp` the supply-ramp start-up, `ctrl/` the logic testbench, `model/` the model's fit, comparison and record decks |
| `mudtone_meas/` | coherent-record measurement code (sideband, floor, carrier, spurs, ripple, I/Q gain and phase, image rejection) |
| `tests/` | the measurement tests, and `faults/` with the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the crossing results, the model's description, the plots and one note for each design failure met |

## Cost

| Item | Budget | Measured |
|---|---|---|
| tx_wide CPU per simulated microsecond against the first cut (3 us at tt, side by side, ngspice's own count) | 0.5 (aim 0.33) | about 0.66 or less (estimate, from 0.955 before the carrier was held) |
| one tx_wide run (7.45 us, both symbols, extracted core) | 8 min of one core | 40 to 43 min of wall time with eight runs side by side in the clean-clone run of 80e2ccd, 174,000 to 188,000 points |
| the whole `.ci/run` on a clean clone of commit 80e2ccd (CI=true, empty HOME), 8 cores | 40 min | 129.8 min wall, in two parts (see below); 793.1 min of CPU (user 789.0, sys 4.2) |
| the same on two cores (estimate, not measured) | 120 min | about 400 min: the CPU total over two cores, if each run costs what it did here |

The whole-circuit transient is where the time goes. tx_wide holds the carrier static until a tone period before
READY and lets the step grow to 1 ns until then, which halves its points (184,877 against 355,988 at tt). Once the
carrier runs, ngspice restarts at a tenth of the step after each of the eight carrier-source breakpoints in every
carrier period. The seventeen whole-circuit runs (three corners, three ripple runs, eight mismatch samples and the
three of model_agreement) fill three waves of about 42 minutes on eight cores. The CPU of a run depends strongly on
the machine: the deck before took 30 to 35 minutes with eight side by side in the clean-clone run of 76628a7, about
2.4 times faster per point than on the day of the run above. The levers measured so far are in the note on the
tx_wide CPU time in `doc/notes/`. The bench time-outs are twice the slowest runs measured. The two-core case is
still at risk, and it is in the pending list with the CPU target.

That run stopped its last step, the shaper's sign-off, with SIGNOFF ERROR, because an earlier run of .ci/run that had
been stopped in the same path had left a build/signoff/shaper folder there. The shaper's `signoff run` was then
made alone on the same clone after that folder was removed, and passed in 174 s (499.9 s of CPU). Everything before
the shaper's step took 7,612 s. The .ci/run in the tree runs signoff with one job more than the cores, which this
run did not. On eight cores that turns the three waves into two. A clean clone of commit 0f94f09 started
nine tx_wide runs at once, and they had not finished after 52 minutes of wall time (46 minutes of CPU each), against
42 minutes for eight side by side in the run above. That run was stopped there, so two waves would take 105 minutes
or more on this machine that day, and its whole time is not known.
