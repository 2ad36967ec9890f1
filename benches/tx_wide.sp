mudtone tx_wide: whole modulator, wide range, both symbols in one run
.include ../spice/bias.spice
.include ../spice/inbuf.spice
.include ../spice/ota_fc.spice
.include ../spice/capbank.spice
.include ../spice/shaper_path.spice
.include ../spice/shaper.spice
.include ../spice/mux.spice
.include ../spice/coupler.spice
.include ../spice/gm.spice
.include ../spice/mixer.spice
.include ../spice/summer.spice
.include ../spice/rf_core.spice
.include ../spice/ctrl_logic.spice
.include ../spice/baseband.spice
.include ../spice/mudtone_tx.spice

* The default solver. With the power-down state defined, KLU ran the tt deck side by side with it
* in 208,509 points against 192,132 and took longer, and moved the first period after the swap by
* 0.49 dB. At ss_cold its operating point still needs true gmin stepping.

.param vdd=1.8 vddd=1.8 data=0 ripple=0
.param range=1 lo_run=1
* READY rises on the seventh bbi edge after the first. DATA flips half a period before it, so
* the synchroniser passes it to sel on the ninth edge, two periods after READY.
.param flip_periods=6.5
* The carrier starts a tone period before READY. Its edges set the time step, and before READY
* nothing is recorded.
.param lo_from=6
.include pins.spice

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.save v(OUTP) v(OUTN) v(READY) v(VDDA) i(vsense) v(DATA) v(xdut.sel)
.csparam tstop={tend}

.control
* two records of two tone periods, one before the swap and one settle periods after it
* the step may grow to 1 ns only while the carrier is static
tran 100p $&tstop 0 1n
write tx_wide.raw v(OUTP) v(OUTN) v(READY) v(VDDA) i(vsense) v(DATA) v(xdut.sel)
rusage totcputime
.endc
.end
