mudtone startup: bias and common-mode nodes from enable, carrier held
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

.param vdd=1.8 vddd=1.8 data=0 ripple=0
.param flip_periods=1e6
.param range=1 lo_run=0 lo_from=0
.include pins.spice

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.csparam tenable={tenable}
.csparam tbb={tbb}

.control
* the clamp opens three tone periods after enable, so settled values are taken just before
let tstop = tenable + 2.9*tbb
let tstep = tbb/2000
tran $&tstep $&tstop

let vcm = v(xdut.xbaseband.vcm)
let vbgm = v(xdut.xbaseband.vbgm)
let ish = v(xdut.xbaseband.ish)
let isq = v(xdut.xbaseband.isq)
let igm_i = v(xdut.xbaseband.igm_i)
let igm_q = v(xdut.xbaseband.igm_q)
let cm_vi2 = (v(xdut.xbaseband.vi2p) + v(xdut.xbaseband.vi2n))/2
let cm_vq2 = (v(xdut.xbaseband.vq2p) + v(xdut.xbaseband.vq2n))/2
let cm_gi = (v(xdut.xbaseband.gip) + v(xdut.xbaseband.gin))/2
let cm_gq = (v(xdut.xbaseband.gqp) + v(xdut.xbaseband.gqn))/2
let cm_out = (v(OUTP) + v(OUTN))/2
foreach wave vcm vbgm ish isq igm_i igm_q cm_vi2 cm_vq2 cm_gi cm_gq cm_out
  let trace = $wave
  let final = trace[length(trace) - 1]
  let band = 0.01*abs(final)
  let outside = abs(trace - final) gt band
  let leaving = vecmax(outside*time)
  let leaving = leaving gt tenable ? leaving : tenable
  let settle_periods = (leaving - tenable)/tbb
  echo $wave
  print settle_periods
end
.endc
.end
