mudtone model_tx: behavioural model on the pins and record timing of tx_wide, both symbols in one run
.include ../../spice/ctrl_logic.spice

.param vdd=1.8 vddd=1.8 data=0 ripple=0
.param range=1 lo_run=1
* The model's carrier runs from time zero. Started a tone period before READY, as in tx_wide, it left
* the model's image drifting for about three tone periods, which the transistors do not show.
.param flip_periods=6.5 lo_from=-1
.include ../pins.spice

* The logic runs on the BBI pin itself, because the model has no input buffers. The command adds
* the .model card mudtone_fit with the fitted parameters.
nmodel VDDA 0 LO0 LO90 LO180 LO270 BBI BBQ sel OUTP OUTN mudtone_fit
xctrl BBI ENABLE DATA RANGE sel clamp run rng READY ctrl_logic vddd={vddd}
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.save v(OUTP) v(OUTN) v(READY) v(VDDA) i(vsense) v(DATA) v(sel)
.csparam tstop={tend}
.csparam tmax={tlo/32}

.control
pre_osdi $ROOT/build/model/mudtone.osdi
tran $&tmax $&tstop 0 $&tmax
write model_tx.raw v(OUTP) v(OUTN) v(READY) v(VDDA) i(vsense) v(DATA) v(sel)
.endc
.end
