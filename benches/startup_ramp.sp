mudtone startup_ramp: supplies ramped from zero with enable low, then enable, carrier held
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

.param vdd=1.8 vddd=1.8 range=1
.param fm={range > 0.5 ? 1.625e6 : 81.25e3}
.param fc=416e6 tlo={1/fc} tbb={1/fm}
.param tramp=2u tfirst=10n
* enable rises just before a bbi edge, about a microsecond after the supplies reach their level
.param tenable={tfirst + 5*tbb - 20n}

* supplies ramped from zero through 1 ohm
vdda_src vdda_s 0 pwl(0 0 {tramp} {vdd})
vsense vdda_s vdda_r 0
rvdda vdda_r VDDA 1
vddd_src vddd_s 0 pwl(0 0 {tramp} {vddd})
rvddd vddd_s VDDD 1

* Every input follows the VDDD ramp, as a driver on the same supply would, so no pin sits
* above its supply while it rises.
vunit_bbi bbi_u 0 pulse(0 1 {tfirst} 1.25n 1.25n {tbb/2 - 1.25n} {tbb})
vunit_bbq bbq_u 0 pulse(0 1 {tfirst + tbb/4} 1.25n 1.25n {tbb/2 - 1.25n} {tbb})
vunit_en en_u 0 pwl(0 0 {tenable} 0 {tenable + 1.25n} 1)
bbbi bbi_s 0 v=v(bbi_u)*v(vddd_s)
bbbq bbq_s 0 v=v(bbq_u)*v(vddd_s)
benable enable_s 0 v=v(en_u)*v(vddd_s)
brange range_s 0 v={range}*v(vddd_s)
blo0 lo0_s 0 v=v(vddd_s)
rbbi bbi_s BBI 1k
rbbq bbq_s BBQ 1k
rdata 0 DATA 1k
rrange range_s RANGE 1k
renable enable_s ENABLE 1k

* carrier held with LO0 high, 200 ohm a phase
rlo0 lo0_s LO0 200
rlo90 0 LO90 200
rlo180 0 LO180 200
rlo270 0 LO270 200

* reference current, proportional to absolute temperature
bibias 0 IBIAS i={10u*(temper + 273.15)/300.15}
ribias IBIAS 0 10meg
cibias IBIAS 0 1p

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p
cready READY 0 1p

.csparam tenable={tenable}
.csparam tbb={tbb}
.csparam vdigital={vddd}

.control
set num_threads=1
save VDDA VDDD ENABLE READY OUTP OUTN xdut.dump xdut.xbaseband.clamp xdut.xbaseband.run
+ xdut.xbaseband.vcm xdut.xbaseband.vbgm xdut.xbaseband.ish xdut.xbaseband.isq
+ xdut.xbaseband.gmt xdut.xbaseband.gmc
+ xdut.xbaseband.xshaper.xpath_i_pbias xdut.xbaseband.xshaper.xpath_q_pbias
+ xdut.xbaseband.xshaper.xpath_i_pcas xdut.xbaseband.xshaper.xpath_q_pcas
+ xdut.xbaseband.xshaper.xpath_i_ncas xdut.xbaseband.xshaper.xpath_q_ncas
+ xdut.xbaseband.xshaper.vi1p xdut.xbaseband.xshaper.vi1n xdut.xbaseband.xshaper.vq1p xdut.xbaseband.xshaper.vq1n
+ xdut.xbaseband.vi2p xdut.xbaseband.vi2n xdut.xbaseband.vq2p xdut.xbaseband.vq2n
+ xdut.xbaseband.gip xdut.xbaseband.gin xdut.xbaseband.gqp xdut.xbaseband.gqn

* READY rises about six tone periods after enable
let tstop = tenable + 6.5*tbb
let tstep = tbb/2000
tran $&tstep $&tstop
write startup_ramp.raw

* supplies and pins before enable
let half = vdigital/2
meas tran vdda_at_enable find v(VDDA) at=$&tenable
meas tran vddd_at_enable find v(VDDD) at=$&tenable
meas tran ready_before_enable_v max v(READY) from=0 to=$&tenable
meas tran clamp_at_enable find v(xdut.xbaseband.clamp) at=$&tenable
meas tran run_before_enable_v max v(xdut.xbaseband.run) from=0 to=$&tenable
let pumped = v(xdut.dump) - v(VDDA)
meas tran dump_over_vdda_v max pumped from=0 to=$&tenable

* sequence after enable
let tclose = tenable + 2.9*tbb
meas tran clamp_while_held_v min v(xdut.xbaseband.clamp) from=$&tenable to=$&tclose
let clamp_v = v(xdut.xbaseband.clamp)
let run_v = v(xdut.xbaseband.run)
let ready_v = v(READY)
meas tran tclamp when clamp_v=$&half fall=1 td=$&tenable
meas tran trun when run_v=$&half rise=1 td=$&tenable
let tready = -1
let missing = 0
meas tran tready when ready_v=$&half rise=1 td=$&tenable
if tready le tenable
  echo "READY never rose"
  let tready = tstop
  let missing = 1
end
let clamp_open_periods = (tclamp - tenable)/tbb
let run_periods = (trun - tenable)/tbb
let ready_periods = (tready - tenable)/tbb
echo "clamp_open_periods = $&clamp_open_periods"
echo "run_periods = $&run_periods"
echo "ready_periods = $&ready_periods"

* bias and common-mode nodes against their values at READY
let vcm = v(xdut.xbaseband.vcm)
let vbgm = v(xdut.xbaseband.vbgm)
let ish = v(xdut.xbaseband.ish)
let isq = v(xdut.xbaseband.isq)
let gm_tail = v(xdut.xbaseband.gmt)
let gm_cascode = v(xdut.xbaseband.gmc)
let pbias_i = v(xdut.xbaseband.xshaper.xpath_i_pbias)
let pbias_q = v(xdut.xbaseband.xshaper.xpath_q_pbias)
let pcas_i = v(xdut.xbaseband.xshaper.xpath_i_pcas)
let pcas_q = v(xdut.xbaseband.xshaper.xpath_q_pcas)
let ncas_i = v(xdut.xbaseband.xshaper.xpath_i_ncas)
let ncas_q = v(xdut.xbaseband.xshaper.xpath_q_ncas)
let cm_vi1 = (v(xdut.xbaseband.xshaper.vi1p) + v(xdut.xbaseband.xshaper.vi1n))/2
let cm_vq1 = (v(xdut.xbaseband.xshaper.vq1p) + v(xdut.xbaseband.xshaper.vq1n))/2
let cm_vi2 = (v(xdut.xbaseband.vi2p) + v(xdut.xbaseband.vi2n))/2
let cm_vq2 = (v(xdut.xbaseband.vq2p) + v(xdut.xbaseband.vq2n))/2
let cm_gi = (v(xdut.xbaseband.gip) + v(xdut.xbaseband.gin))/2
let cm_gq = (v(xdut.xbaseband.gqp) + v(xdut.xbaseband.gqn))/2
let cm_out = (v(OUTP) + v(OUTN))/2
let inside = time le tready
let worst = 0
foreach wave vcm vbgm ish isq gm_tail gm_cascode pbias_i pbias_q pcas_i pcas_q ncas_i ncas_q cm_vi1 cm_vq1 cm_vi2 cm_vq2 cm_gi cm_gq cm_out
  let trace = $wave
  meas tran at_ready find trace at=$&tready
  meas tran at_enable find trace at=$&tenable
  let band = 0.01*abs(at_ready)
  let outside = inside*(abs(trace - at_ready) gt band)
  let leaving = vecmax(outside*time)
  let leaving = leaving gt tenable ? leaving : tenable
  let periods = (leaving - tenable)/tbb
  echo "$wave from $&at_enable V to $&at_ready V at READY, settled $&periods periods after enable"
  let worst = periods gt worst ? periods : worst
end
let worst = missing gt 0 ? 1e3 : worst
echo "settle_periods = $&worst"
rusage totcputime
.endc
.end
