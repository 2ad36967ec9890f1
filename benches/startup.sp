mudtone startup: bias and common-mode nodes from enable to READY, carrier held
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
.param range=1 lo_run=0 lo_from=0
.include pins.spice

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.csparam tenable={tenable}
.csparam tbb={tbb}
.csparam vdigital={vddd}

.control
set num_threads=1
.include settle_nodes.spice
rusage totcputime
.endc
.end
