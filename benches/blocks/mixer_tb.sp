mixer and summer, ideal Gm drains, tt

.include ../../build/kit.spice
.include ../../spice/mixer.spice
.include ../../spice/summer.spice
.temp 27

.param vdd = 1.8
.param vddd = 1.8
.param fm = 1.625e6
.param fc = 416e6
.param tc = 2.403846154e-9
.param tr = 50e-12
.param cload = 0.5e-12
* wiring that brings the output node to about 0.2 pF of its own with the devices
.param cwire = 0.15e-12
.param cdrain = 20e-15
.csparam vddd = {vddd}

* supplies
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1

* lo phases, 40 ps 10-90 %
* lo270 starts high so that no drain is open at the operating point
vlo0 lo0_src 0 pulse(0 {vddd} 0 {tr} {tr} {tc/4-tr} {tc})
vlo90 lo90_src 0 pulse(0 {vddd} {tc/4} {tr} {tr} {tc/4-tr} {tc})
vlo180 lo180_src 0 pulse(0 {vddd} {tc/2} {tr} {tr} {tc/4-tr} {tc})
vlo270 lo270_src 0 pulse({vddd} 0 0 {tr} {tr} {3*tc/4-tr} {tc})
rlo0 lo0_src lo0 200
rlo90 lo90_src lo90 200
rlo180 lo180_src lo180 200
rlo270 lo270_src lo270 200

* gm drains, I = cos, Q lags by 90 degrees
iip ip 0 sin(80u 21u {fm} 0 0 90)
iin in 0 sin(80u 21u {fm} 0 0 -90)
iqp qp 0 sin(80u 21u {fm} 0 0 0)
iqn qn 0 sin(80u 21u {fm} 0 0 180)
cip ip 0 {cdrain}
cin in 0 {cdrain}
cqp qp 0 {cdrain}
cqn qn 0 {cdrain}

* device under test
xmix lo0 lo90 lo180 lo270 ip in qp qn outp outn dump mixer
xsum vdda outp outn dump vdda summer

* power amplifier input and wiring
clp outp 0 {cload}
cln outn 0 {cload}
cwp outp 0 {cwire}
cwn outn 0 {cwire}

.save v(outp) v(outn) v(dump) v(ip) v(lo0) i(vdda)
.save @m.xmix.xip_outp.msky130_fd_pr__nfet_01v8_lvt[vth]

* one tone period after 16 carrier periods of settling
.tran 150.2403846p 653.8461538n 38.46153846n 10p

.control
set noaskquit
run
rusage time

* switch from ip to outp while lo0 is high
let vtsw = @m.xmix.xip_outp.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vt_on find vtsw at=38.76e-9
meas tran vip_on find v(ip) at=38.76e-9
meas tran vlo_on find v(lo0) at=38.76e-9
let drop_mv = 1000 * (v(outp) - v(ip))
meas tran switch_drop_mv find drop_mv at=38.76e-9

* lo edge at the pin
let lo_low = 0.1 * vddd
let lo_high = 0.9 * vddd
meas tran lo_rise trig v(lo0) val=$&lo_low rise=20 targ v(lo0) val=$&lo_high rise=20

* output level
meas tran outp_dc avg v(outp) from=38.46153846e-9 to=653.8461538e-9
meas tran outn_dc avg v(outn) from=38.46153846e-9 to=653.8461538e-9
meas tran dump_dc avg v(dump) from=38.46153846e-9 to=653.8461538e-9

let drive_margin = vddd - outp_dc - vt_on
let switch_vov = vlo_on - vip_on - vt_on
let lo_rise_ps = 1e12 * lo_rise
echo lo_rise_ps = $&lo_rise_ps
echo vt_switch = $&vt_on
echo drive_margin = $&drive_margin
echo switch_vov = $&switch_vov

* uniform grid, 16 points a carrier period
linearize v(outp) v(outn)
let vd = v(outp)[0,4095] - v(outn)[0,4095]
let t = time[0,4095] - time[0]
let wl = 2 * pi * 255 * 1.625e6 * t
let wh = 2 * pi * 257 * 1.625e6 * t
let cl = mean(vd * cos(wl))
let sl = mean(vd * sin(wl))
let ch = mean(vd * cos(wh))
let sh = mean(vd * sin(wh))
let lower_mv = 2000 * sqrt(cl * cl + sl * sl)
let upper_mv = 2000 * sqrt(ch * ch + sh * sh)
let image_dbc = 20 * log10(lower_mv / upper_mv)

* this phase order is straight Q, so fc - fm is wanted
let amplitude_mv = lower_mv

echo lower_mv = $&lower_mv
echo upper_mv = $&upper_mv
echo image_dbc = $&image_dbc
echo amplitude_mv = $&amplitude_mv
.endc

.end
