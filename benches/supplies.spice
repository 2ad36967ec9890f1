* supplies, carrier phases and reference current of every bench
.param fm={range > 0.5 ? 1.625e6 : 81.25e3}
.param fc=416e6 tlo={1/fc} tbb={1/fm}
.param tfirst=10n tenable={tfirst + tbb - 20n}
.param ripple_hz=812.5k

* supplies through 1 ohm
vdda_src vdda_s 0 dc {vdd} sin({vdd} {ripple} {ripple_hz})
vsense vdda_s vdda_r 0
rvdda vdda_r VDDA 1
vddd_src vddd_s 0 dc {vddd}
rvddd vddd_s VDDD 1

* carrier phases, 200 ohm and 40 ps (10 to 90%)
* Up to lo_hold, the last carrier period that starts before lo_from tone periods after the first
* bbi edge, LO0 stays high and the rest low, as in the static state, and with lo_run = 0 they stay
* so. With lo_from < 0 the carrier runs from time zero, every phase low until LO0 rises one carrier
* period in.
* With the carrier static and lo_turn > 0, LO0 falls and LO90 rises at lo_turn for lo_turn_width,
* once every lo_turn_period, so that the Q path reaches the outputs in place of I. A deck that turns
* the carrier sets these after this file, because the last value of a parameter wins.
.param lo_turn=0 lo_turn_width=1 lo_turn_period=2
.param lo_turned={lo_run > 0.5 || lo_from < 0 || lo_turn <= 0 ? 0 : 1}
.param lo_held={lo_from < 0 ? 0 : 1}
.param lo_hold={max(0, floor((tfirst + lo_from*tbb)/tlo))*tlo}
.param lo_first={lo_hold + (1 - lo_held)*tlo}
.param lo_per={lo_run > 0.5 ? tlo : 1} lo_pw={tlo/4 - 50p}
vlo0 lo0_c 0 pulse({lo_held*vddd} {(1 - lo_held*lo_run - lo_turned)*vddd} {lo_turned ? lo_turn : lo_first + lo_held*tlo/4} 50p 50p
+ {lo_turned ? lo_turn_width : lo_pw + lo_held*tlo/2} {lo_turned ? lo_turn_period : lo_per})
vlo90 lo90_c 0 pulse(0 {(lo_run + lo_turned)*vddd} {lo_turned ? lo_turn : lo_first + tlo/4} 50p 50p
+ {lo_turned ? lo_turn_width : lo_pw} {lo_turned ? lo_turn_period : lo_per})
vlo180 lo180_c 0 pulse(0 {lo_run*vddd} {lo_first + tlo*2/4} 50p 50p {lo_pw} {lo_per})
vlo270 lo270_c 0 pulse(0 {lo_run*vddd} {lo_first + tlo*3/4} 50p 50p {lo_pw} {lo_per})

* carrier bursts
* With lo_bursts > 0 the carrier also runs lo_burst_carriers periods from the start of the carrier
* period in which each of three bursts begins, lo_bursts, lo_bursts + 1/3 and lo_bursts + 2/3 tone
* periods after the first bbi edge. Each source stops after its last pulse, so a static carrier
* between the bursts sets no breakpoints.
.param lo_bursts=0 lo_burst_carriers=1
.param lo_burst_on={lo_bursts > 0 ? 1 : 0}
.param lo_burst1={lo_burst_on ? floor((tfirst + lo_bursts*tbb)/tlo)*tlo : 1}
.param lo_burst2={lo_burst_on ? floor((tfirst + (lo_bursts + 1/3)*tbb)/tlo)*tlo : 1}
.param lo_burst3={lo_burst_on ? floor((tfirst + (lo_bursts + 2/3)*tbb)/tlo)*tlo : 1}
.subckt lo_burst in out level=0 delay=0 width=0
vb1 b1 in pulse(0 {level} {lo_burst1 + delay} 50p 50p {width} {tlo} {lo_burst_carriers})
vb2 b2 b1 pulse(0 {level} {lo_burst2 + delay} 50p 50p {width} {tlo} {lo_burst_carriers})
vb3 out b2 pulse(0 {level} {lo_burst3 + delay} 50p 50p {width} {tlo} {lo_burst_carriers})
.ends
* LO0 is high in the static state, so its bursts pull it low for the last three quarters
xlo0 lo0_c lo0_s lo_burst level={-lo_burst_on*vddd} delay={tlo/4} width={lo_pw + tlo/2}
xlo90 lo90_c lo90_s lo_burst level={lo_burst_on*vddd} delay={tlo/4} width={lo_pw}
xlo180 lo180_c lo180_s lo_burst level={lo_burst_on*vddd} delay={tlo/2} width={lo_pw}
xlo270 lo270_c lo270_s lo_burst level={lo_burst_on*vddd} delay={tlo*3/4} width={lo_pw}

rlo0 lo0_s LO0 200
rlo90 lo90_s LO90 200
rlo180 lo180_s LO180 200
rlo270 lo270_s LO270 200

* reference current, proportional to absolute temperature
bibias 0 IBIAS i={10u*(temper + 273.15)/300.15}
ribias IBIAS 0 10meg
cibias IBIAS 0 1p

