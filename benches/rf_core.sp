mudtone rf_core: RF core alone, quadrature sines through the shaper's output impedance, both symbols
.include ../spice/bias.spice
.include ../spice/mux.spice
.include ../spice/coupler.spice
.include ../spice/gm.spice
.include ../spice/mixer.spice
.include ../spice/summer.spice
.include ../spice/rf_core.spice

.param vdd=1.8 vddd=1.8 ripple=0
* the carrier runs from time zero
.param range=1 lo_run=1 lo_from=-1
.include supplies.spice

* test tone at fc/64, so that one tone period is a coherent record
.param ftone={fc/64} ttone={1/ftone}
* The clamp opens with the first sine edge, as it does when run rises in the product. By then gmt has
* settled and VBGM is within 0.1 mV.
.param ten=20n trelease={ten + 1u}
.param trecord={trelease + ttone/2}
* sel swaps just after the first record; the second starts 16 carrier periods later
.param tswap={trecord + 1.01*ttone}
.param tstop={tswap + 16*tlo + 1.1*ttone}

* V2 of the whole modulator in the wide range, carrier static, at ss_cold, ff_hot and tt (told apart
* by the supply): peak differential amplitude, common mode and the shaper's output capacitance a side
.param v2amp={vdd < 1.7 ? 29.1m : (vdd > 1.9 ? 60.3m : 42.7m)}
.param v2cm={vdd < 1.7 ? 0.967 : (vdd > 1.9 ? 1.181 : 1.077)}
.param czout={vdd < 1.7 ? 2.40p : (vdd > 1.9 ? 2.07p : 2.23p)}

* bias block with the shaper's diodes of both paths on ish and isq
vrng rng 0 {vddd}
vrngb rngb 0 0
xbias VDDA 0 IBIAS en enb rng rngb vcm vbgm ish ish isq isq gmt gmc bias
xdsh ish ish 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsq isq isq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, 1 kohm and 1 ns (10 to 90%)
ven en_s 0 pwl(0 0 {ten} 0 {ten + 1.25n} {vddd})
venb enb_s 0 pwl(0 {vddd} {ten} {vddd} {ten + 1.25n} 0)
vclamp clamp_s 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1.25n} 0)
vclampb clampb_s 0 pwl(0 0 {trelease} 0 {trelease + 1.25n} {vddd})
vsel sel_s 0 pwl(0 0 {tswap} 0 {tswap + 1.25n} {vddd})
vselb selb_s 0 pwl(0 {vddd} {tswap} {vddd} {tswap + 1.25n} 0)
ren en_s en 1k
renb enb_s enb 1k
rclamp clamp_s clamp 1k
rclampb clampb_s clampb 1k
rsel sel_s sel 1k
rselb selb_s selb 1k

* V2 sines, Q lagging I, each side behind the shaper's output capacitance
* The source is raised by the divider that the core's input (about 0.28 pF a side) forms with czout,
* so that V2 at the core is the shaper's. 10 Mohm across each capacitor only sets the DC level.
.param vopen={v2amp*(1 + 0.28p/czout)}
vsip sip 0 dc {v2cm} sin({v2cm} {vopen/2} {ftone} {trelease})
vsin sin 0 dc {v2cm} sin({v2cm} {-vopen/2} {ftone} {trelease})
vsqp sqp 0 dc {v2cm} sin({v2cm} {vopen/2} {ftone} {trelease + ttone/4})
vsqn sqn 0 dc {v2cm} sin({v2cm} {-vopen/2} {ftone} {trelease + ttone/4})
czip sip vi2p {czout}
czin sin vi2n {czout}
czqp sqp vq2p {czout}
czqn sqn vq2n {czout}
rzip sip vi2p 10meg
rzin sin vi2n 10meg
rzqp sqp vq2p 10meg
rzqn sqn vq2n 10meg

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 vi2p vi2n vq2p vq2n vbgm clamp clampb gmt gmc sel selb en
+ OUTP OUTN rf_core

* wire loads between the cores and the bias, as in mudtone_tx
cw_vi2p vi2p 0 15f
cw_vi2n vi2n 0 15f
cw_vq2p vq2p 0 15f
cw_vq2n vq2n 0 15f
cw_gmt gmt 0 20f
cw_gmc gmc 0 20f
cw_vbgm vbgm 0 30f
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p

.save v(OUTP) v(OUTN) v(sel) v(vi2p) v(vi2n) v(vq2p) v(vq2n) v(VDDA) i(vsense) v(gmt) v(vbgm)
.csparam tstop={tstop}

.control
set num_threads=1
* a 25 ps step, because at 1 ns the numerical image reached about -66 dBc
tran 25p $&tstop 0 25p
write rf_core.raw v(OUTP) v(OUTN) v(sel) v(vi2p) v(vi2n) v(vq2p) v(vq2n) v(VDDA) i(vsense) v(gmt) v(vbgm)
rusage totcputime
.endc
.end
