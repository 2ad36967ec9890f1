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
.include ../spice/rf_core.spice
.include ../spice/ctrl_logic.spice
.include ../spice/baseband.spice
.include ../spice/mudtone_tx.spice

.param vdd=1.8 vddd=1.8 range=1
.param fm={range > 0.5 ? 1.625e6 : 81.25e3}
.param fc=416e6 tlo={1/fc} tbb={1/fm}
.param tramp=2u tfirst=10n
* At ss_cold the operating point with both supplies at zero does not solve (singular matrix at the
* ncas diodes, which carry no current), so that corner starts the ramp from vstart=0.4. The bias
* timer capacitor is held empty for that operating point, as it is after a start from zero.
.param vstart=0
.ic v(xdut.xbaseband.xbias.por)=0
* enable rises just before a bbi edge, about a microsecond after the supplies reach their level
.param tenable={tfirst + 5*tbb - 20n}

* supplies ramped from zero through 1 ohm
vdda_src vdda_s 0 pwl(0 {vstart} {tramp} {vdd})
vsense vdda_s vdda_r 0
rvdda vdda_r VDDA 1
vddd_src vddd_s 0 pwl(0 {min(vstart, vddd)} {tramp} {vddd})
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
save VDDA VDDD xdut.xrf.dump xdut.clamp xdut.run
.include settle_nodes.spice
write startup_ramp.raw

* supplies and pins before enable
meas tran vdda_at_enable find v(VDDA) at=$&tenable
meas tran vddd_at_enable find v(VDDD) at=$&tenable
meas tran ready_before_enable_v max v(READY) from=0 to=$&tenable
meas tran clamp_at_enable find v(xdut.clamp) at=$&tenable
meas tran run_before_enable_v max v(xdut.run) from=0 to=$&tenable
let pumped = v(xdut.xrf.dump) - v(VDDA)
meas tran dump_over_vdda_v max pumped from=0 to=$&tenable

* sequence after enable
let tclose = tenable + 2.9*tbb
meas tran clamp_while_held_v min v(xdut.clamp) from=$&tenable to=$&tclose
let clamp_v = v(xdut.clamp)
let run_v = v(xdut.run)
meas tran tclamp when clamp_v=$&half fall=1 td=$&tenable
meas tran trun when run_v=$&half rise=1 td=$&tenable
let clamp_open_periods = (tclamp - tenable)/tbb
let run_periods = (trun - tenable)/tbb
echo "clamp_open_periods = $&clamp_open_periods"
echo "run_periods = $&run_periods"
echo "ready_periods = $&ready_periods"
rusage totcputime
.endc
.end
