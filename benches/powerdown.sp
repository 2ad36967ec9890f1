mudtone powerdown: mixer nodes against VDDA with enable low and the carrier running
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
* the carrier runs from time zero
.param range=1 lo_run=1 lo_from=-1
.include pins.spice

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.save v(VDDA) v(ENABLE) v(OUTP) v(OUTN) v(xdut.xrf.dump) v(xdut.xrf.dip) v(xdut.xrf.din) v(xdut.xrf.dqp) v(xdut.xrf.dqn)
.csparam tenable={tenable}

.control
set num_threads=1

* The run ends 0.1 us before enable rises, so every point is in power-down.
let tstop = tenable - 100n
tran 100p $&tstop

let worst = -1e3
let tlate = tstop - 80/416e6
foreach node OUTP OUTN xdut.xrf.dump xdut.xrf.dip xdut.xrf.din xdut.xrf.dqp xdut.xrf.dqn
  let rise = v($node) - v(VDDA)
  let peak = vecmax(rise)*1e3
  meas tran level avg rise from=$&tlate to=$&tstop
  meas tran late max rise from=$&tlate to=$&tstop
  let level_mv = level*1e3
  let late_mv = late*1e3
  let near = 0.9*peak/1e3
  let when_ns = -1
  if peak gt 0
    meas tran when_near when rise=$&near cross=1
    let when_ns = when_near*1e9
  end
  echo "$node peak $&peak mV (90% of it first at $&when_ns ns), last 80 carrier periods peak $&late_mv mV, mean $&level_mv mV"
  let worst = peak gt worst ? peak : worst
end
let high = vecmax(v(ENABLE))
echo "enable highest $&high V"
if high gt 0.1
  let worst = 1e3
end
echo "excursion_mv = $&worst"
rusage totcputime
.endc
.end
