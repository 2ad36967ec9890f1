input buffers and gate drivers, tt

.include ../../build/kit.spice
.include ../../spice/inbuf.spice
.temp 27

.param vddd = 1.8
.param tm = 615.3846154e-9
.param tedge = 1e-9
.param cgate = 50e-15
.param clogic = 5e-15
.csparam vddd = {vddd}
.csparam tm = {tm}

* supply
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 1

* pins through 1 kohm, BBQ a quarter tone period after BBI
vbbi bbi_src 0 pulse(0 {vddd} {tm/8} {tedge} {tedge} {tm/2-tedge} {tm})
vbbq bbq_src 0 pulse(0 {vddd} {tm/8+tm/4} {tedge} {tedge} {tm/2-tedge} {tm})
vdata data_src 0 pulse(0 {vddd} {tm/3} {tedge} {tedge} {tm/2} {tm})
vrange range_src 0 pulse(0 {vddd} {tm/3} {tedge} {tedge} {tm/2} {tm})
venable enable_src 0 pulse(0 {vddd} {tm/3} {tedge} {tedge} {tm/2} {tm})
rbbi bbi_src bbi_pin 1k
rbbq bbq_src bbq_pin 1k
rdata data_src data_pin 1k
rrange range_src range_pin 1k
renable enable_src enable_pin 1k

* logic outputs, weak bridges
vsel sel_src 0 pulse(0 {vddd} {tm/5} {tedge} {tedge} {tm/2} {tm})
vclamp clamp_src 0 pulse(0 {vddd} {tm/5} {tedge} {tedge} {tm/2} {tm})
vrun run_src 0 pulse(0 {vddd} {tm/5} {tedge} {tedge} {tm/2} {tm})
vrng rng_src 0 pulse(0 {vddd} {tm/5} {tedge} {tedge} {tm/2} {tm})
vready ready_src 0 pulse(0 {vddd} {tm/5} {tedge} {tedge} {tm/2} {tm})
rsel sel_src sel_l 1k
rclamp clamp_src clamp_l 1k
rrun run_src run_l 1k
rrng rng_src rng_l 1k
rready ready_src ready_l 1k

xbuf vddd 0 bbi_pin bbq_pin data_pin range_pin enable_pin bbi bbib bbq bbqb clk_bb data_d range_d en_d en enb
+ sel_l clamp_l run_l rng_l ready_l sel selb clamp clampb run runb rng rngb ready inbuf

* loads
cbbi bbi 0 {cgate}
cbbib bbib 0 {cgate}
cbbq bbq 0 {cgate}
cbbqb bbqb 0 {cgate}
cclk clk_bb 0 {clogic}
cdata data_d 0 {clogic}
crange range_d 0 {clogic}
cend en_d 0 {clogic}
cen en 0 {cgate}
cenb enb 0 {cgate}
csel sel 0 {cgate}
cselb selb 0 {cgate}
cclamp clamp 0 {cgate}
cclampb clampb 0 {cgate}
crun run 0 {cgate}
crunb runb 0 {cgate}
crng rng 0 {cgate}
crngb rngb 0 {cgate}
cready ready 0 1p

.save v(bbi_pin) v(bbq_pin) v(bbi) v(bbib) v(bbq) v(bbqb) v(clk_bb) v(sel_l) v(sel) v(selb) v(ready) i(vddd)

.tran 20p {tm}

.control
set noaskquit
run
rusage time

let half = 0.5 * vddd
let low = 0.1 * vddd
let high = 0.9 * vddd

* chain delays
meas tran bbi_rise trig v(bbi_pin) val=$&half rise=1 targ v(bbi) val=$&half rise=1
meas tran bbq_rise trig v(bbq_pin) val=$&half rise=1 targ v(bbq) val=$&half rise=1
meas tran bbi_fall trig v(bbi_pin) val=$&half fall=1 targ v(bbi) val=$&half fall=1
meas tran bbq_fall trig v(bbq_pin) val=$&half fall=1 targ v(bbq) val=$&half fall=1
meas tran bbib_fall trig v(bbi_pin) val=$&half rise=1 targ v(bbib) val=$&half fall=1
meas tran bbib_rise trig v(bbi_pin) val=$&half fall=1 targ v(bbib) val=$&half rise=1
meas tran bbqb_fall trig v(bbq_pin) val=$&half rise=1 targ v(bbqb) val=$&half fall=1
meas tran clk_rise trig v(bbi_pin) val=$&half rise=1 targ v(clk_bb) val=$&half rise=1

* edges
meas tran bbi_tr trig v(bbi) val=$&low rise=1 targ v(bbi) val=$&high rise=1
meas tran bbi_tf trig v(bbi) val=$&high fall=1 targ v(bbi) val=$&low fall=1
meas tran bbq_tr trig v(bbq) val=$&low rise=1 targ v(bbq) val=$&high rise=1
meas tran sel_tr trig v(sel) val=$&low rise=1 targ v(sel) val=$&high rise=1
meas tran selb_tf trig v(selb) val=$&high fall=1 targ v(selb) val=$&low fall=1
meas tran sel_delay trig v(sel_l) val=$&half rise=1 targ v(sel) val=$&half rise=1
meas tran ready_tr trig v(ready) val=$&low rise=1 targ v(ready) val=$&high rise=1
meas tran ready_tf trig v(ready) val=$&high fall=1 targ v(ready) val=$&low fall=1

* supply current, one tone period with every input toggling once
meas tran iddd avg i(vddd) from=0 to=$&tm
let idle_from = 0.05 * tm
let idle_to = 0.1 * tm
meas tran iddd_idle avg i(vddd) from=$&idle_from to=$&idle_to

let skew_rise_ps = 1e12 * (bbi_rise - bbq_rise)
let skew_fall_ps = 1e12 * (bbi_fall - bbq_fall)
let complement_ps = 1e12 * (bbib_fall - bbi_rise)
let phase_error_deg = 360 * (bbi_rise - bbq_rise) / tm
let iddd_ua = -1e6 * iddd
let iddd_idle_na = -1e9 * iddd_idle
let bbi_delay_ps = 1e12 * bbi_rise
echo bbi_delay_ps = $&bbi_delay_ps
echo skew_rise_ps = $&skew_rise_ps
echo skew_fall_ps = $&skew_fall_ps
echo complement_ps = $&complement_ps
echo phase_error_deg = $&phase_error_deg
echo iddd_ua = $&iddd_ua
echo iddd_idle_na = $&iddd_idle_na
.endc

.end
