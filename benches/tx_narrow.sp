mudtone tx_narrow: whole modulator, narrow range, carrier static but for three running bursts, param data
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

.param vdd=1.8 vddd=1.8 data=0 ripple=0
.param flip_periods=1e6
.param range=0 lo_run=0 lo_from=0
.include pins.spice

* READY rises on the seventh bbi edge after the first, and the chain's amplitude has settled two
* periods later. The bursts sit a third of a tone period apart, so the beats of the carrier, the
* image and the 3fm spur against the wanted tone cancel in the mean square over the three.
.param lo_bursts=9.1 lo_burst_carriers=25

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.save v(OUTP) v(OUTN) v(READY) v(LO90)
.csparam tstop={lo_burst3 + (lo_burst_carriers + 1)*tlo}
.csparam tmax={tbb/600}

.control
tran 100p $&tstop 0 $&tmax
write tx_narrow.raw v(OUTP) v(OUTN) v(READY) v(LO90)
rusage totcputime
.endc
.end
