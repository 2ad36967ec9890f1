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

All figures below are from one run of `signoff run signoff/mudtone.toml` on the schematic (every block as
transistors, the logic in Icarus), at the locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). No figure comes from the model or
from an extracted layout yet, because neither exists. Where a row names both symbols, the two figures are DATA = 0
and DATA = 1.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| function_tt, function (tone_ok) | 1 | 1, 1 | 1, 1 | 1, 1 | yes |
| sideband_wide (dBc, schematic) | at least 30 | 69.9, 70.5 | 65.1, 62.7 | 79.0, 77.7 | on the schematic; the extracted core is not drawn yet |
| sideband_mismatch (dBc, worst of 8 samples) | at least 26 | 14.0 | | | no |
| narrow_suppression (dB) | at least 30 | 86.2 | 73.7 | 87.9 | yes |
| spur_3fm (dBc) | at most -24 | -33.7, -33.4 | -32.6, -32.3 | -31.4, -31.1 | yes |
| spur_3fm_narrow (dBc) | at most -24 | -32.9 | -31.3 | -31.4 | yes |
| ripple_spurs (dBc, 20 mV at 812.5 kHz) | at most -30 | -46.3 | -43.5 | -47.4 | yes |
| amplitude (mV peak differential) | at least 10 | 24.4, 24.2 | 13.6, 13.5 | 37.6, 37.3 | yes |
| power (mW, VDDA, wide) | at most 1.0 at tt | 0.724 | 0.517 | 1.001 | yes (tt only) |
| biquad_stability (deg, wide / narrow) | at least 30 | 38.4 / 38.8 | 38.1 / 38.8 | 38.7 / 38.8 | yes |
| cmfb_stability (deg, worst loop, wide / narrow) | at least 45 | 56.5 / 60.2 | 56.5 / 59.0 | 56.3 / 60.3 | yes |
| startup (tone periods, worst node, wide / narrow) | at most 2 | 1.21 / 0.14 | 1.78 / 0.23 | 1.59 / 0.14 | yes |
| f0/fm (loops, wide / narrow; a budget, not a row) | 0.8 to 1.2 of nominal | 0.867 / 0.882 | 0.757 / 0.698 | 0.975 / 1.065 | narrow ss_cold at 0.79 of nominal |
| sideband_stretch (dBc, stretch) | at least 40 at tt | 69.9, 70.5 | | | yes |
| model_agreement, model_yield, logic rows | | | | | not built yet, see the pending list |

The eight mismatch samples gave 23.2, 36.5, 18.7, 25.8, 23.1, 16.2, 14.0 and 23.8 dBc. The likely cause is in the
note on the mismatch run in `doc/notes/`. The output spectrum of the typical run is plotted in
`doc/spectrum_tx_wide.png`.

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
The RANGE synchroniser is never reset and runs while ENABLE is low, so the range at release is the pin's. A later
change of range restarts the sequence and drops READY.

| Output | Meaning |
|---|---|
| sel | 1 crosses the Q pair (DATA = 1, fc + fm) |
| clamp | 1 holds the Gm gates at VBGM; high in every state but running |
| run | 1 lets the square-wave steer drive the biquads |
| range_q | synchronised RANGE, to the capacitor banks and the bias scaling |
| ready | 1 once the output has settled |

In the transistor decks the logic runs in Icarus through ngspice's d_cosim (`spice/ctrl_logic.spice`), and its
outputs reach the switches through the inbuf gate drivers. The input bridges switch at VDDD/2 with no unknown band,
because an input passing through x is two rising edges in Verilog.

## Use

The tools come with the machine image: ngspice 45 with d_cosim, Icarus Verilog with libvvp, Magic, Netgen and
KLayout, the SKY130 PDK under `PDK_ROOT`, and `signoff`. The Python packages (numpy, spicelib, matplotlib, pytest,
klayout) are installed by the Makefile.

| Command | What it does |
|---|---|
| `make extracted` | Draws the shaper core (`build/gds/shaper.gds`), extracts it with Magic and merges its fingers into `build/merged/shaper.spice`, the netlist that every bench simulates. Seconds |
| `make tx` | Simulates the whole modulator at the typical corner, both symbols in one run, with and without supply ripple, prints every figure and plots the output spectrum to `build/plots/`. Two transients side by side, 10 to 20 minutes |
| `make plots` | Copies the last `make tx` spectrum into `doc/` |
| `make test` | Builds the logic and runs the measurement code's tests (pytest) |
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
| `rtl/` | `ctrl.sv`, the reset, clamp and run sequence, READY and the DATA and RANGE synchronisers |
| `layout/` | the shaper core's klayout.db script, its plot, the finger merge of the extracted netlist and the extraction configuration |
| `benches/` | the sign-off decks (tx_wide, shaper_narrow, loops, startup, powerdown) and their shared pin drivers; `blocks/` holds the block testbenches, `crossings/` the configuration and script of the crossing runs, `startup_ramp.sp` the supply-ramp start-up |
| `mudtone_meas/` | coherent-record measurement code (sideband, floor, carrier, spurs, ripple, I/Q gain and phase, image rejection) |
| `tests/` | the measurement tests, and `faults/` with the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the design review table, the crossing results, the model's description, the layout plot and one note for each design failure met |

## Cost

The first three figures are from the sign-off run that gave the results. The last is from `.ci/run` on a clean
clone of the same sources, which ran the same checks in another order. Both ran on this 8-core machine with up to
eight ngspice runs at a time.

| Item | Budget | Measured |
|---|---|---|
| one tx_wide run at tt (5.65 us simulated) | 8 min of one core | 18.8 to 20.4 min of one core |
| the spec check of `signoff run` (all benches, corners and mismatch samples) | | 60.6 min |
| the whole `signoff run`, with the two planted faults (18.6 min) | 30 min on 8 cores | 79.2 min |
| the whole `.ci/run` on a clean clone (spec 37.1 min, faults 12.9 min) | 30 min on 8 cores | 50.1 min |

The whole-circuit transient is where the time goes. Seventeen tx_wide runs (three corners times two symbols, three
ripple runs and eight mismatch samples) take about 5.5 core-hours, and the mixer fault adds two more. Each run
takes about 270,000 time points, because the 40 ps carrier edges hold the step near 20 ps, and two thirds of its
time is spent evaluating the models of about 360 transistors. The KLU solver is used. Device bypass and a looser
relative tolerance were tried and rejected, because they lifted the numerical floor of the image bin to -47 and
-37 dBc (see the note on the tx_wide CPU time in `doc/notes/`). Fewer devices in the input buffers and capacitor
banks, and shorter settling before READY, are the next places to look.
