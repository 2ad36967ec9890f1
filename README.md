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

RESULTS_TABLE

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

## Use

The tools come with the machine image: ngspice 45 with d_cosim, Icarus Verilog with libvvp, the SKY130 PDK under
`PDK_ROOT`, and `signoff`. The Python packages (numpy, spicelib, matplotlib, pytest) are installed by the Makefile.
Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make tx` | Builds the logic and simulates the whole modulator at the typical corner for both symbols (and the ripple case), prints every figure, and plots the output spectrum to `doc/spectrum_tx_wide.png` |
| `make test` | Builds the logic and runs the measurement code's tests (pytest) |

`make sim BENCH=loops CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and is judged by it alone:
`signoff run signoff/mudtone.toml` runs every bench at the corners of the locked rows and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. Every figure not yet met and every part not built
yet stands in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds the logic from source, runs
`make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: bias, inbuf, shaper (with ota_fc and capbank), mux, coupler, gm, mixer, summer, and the levels above them (`mudtone_baseband`, `mudtone_tx`, the logic's bridges in `ctrl_logic`) |
| `rtl/` | `ctrl.sv`, the reset, clamp and run sequence, READY and the DATA and RANGE synchronisers |
| `benches/` | the sign-off decks (tx_wide, shaper_narrow, loops, startup) and their shared pin drivers; `blocks/` holds the block testbenches used while designing |
| `mudtone_meas/` | coherent-record measurement code (sideband, spurs, ripple, I/Q gain and phase, image rejection) |
| `tests/` | the measurement tests, and `faults/` with the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and one note for each design failure met |

## Cost

COST_TEXT
