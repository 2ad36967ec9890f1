mudtone tx_wide: whole modulator, wide range, one data symbol
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
.include ../spice/ctrl_logic.spice
.include ../spice/baseband.spice
.include ../spice/mudtone_tx.spice

* KLU factors this netlist about twice as fast as the default solver
.option klu

.param vdd=1.8 vddd=1.8 data=1 ripple=0
.param range=1 lo_run=1
.include pins.spice

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.save v(OUTP) v(OUTN) v(READY) v(VDDA) i(vsense)

.control
* nine tone periods: ready about 6 after enable, then a two-period record with margin
tran 100p 5.65u
write tx_wide.raw v(OUTP) v(OUTN) v(READY) v(VDDA) i(vsense)
rusage totcputime
.endc
.end
