mudtone baseband chain bench: bias, coupler, gm and mux at one corner
.include ../../build/kit.spice
.temp 27
.param vsup=1.8 tempc=27
.param fm=1.625e6 tper={1/fm}
.param ibias={10u*(tempc+273.15)/300.15}
.param ten=50n tclamp={ten+2*tper} tsel={tclamp+3*tper}
.options reltol=1e-4

.include ../../spice/bias.spice
.include ../../spice/mux.spice
.include ../../spice/coupler.spice
.include ../../spice/gm.spice

* supplies and logic drive
vdda vdda_s 0 {vsup}
rdda vdda_s VDDA 1
vddd VDDD 0 {vsup}
vbm VDDA vdda_bias 0
ven en_s 0 pulse(0 {vsup} {ten} 1n 1n 1 2)
venb enb_s 0 pulse({vsup} 0 {ten} 1n 1n 1 2)
ren en_s en 1k
renb enb_s enb 1k
rrng VDDD rng 1k
rrngb 0 rngb 1k
vclamp clamp_s 0 pwl(0 {vsup} {tclamp} {vsup} {tclamp+1n} 0)
vclampb clampb_s 0 pwl(0 0 {tclamp} 0 {tclamp+1n} {vsup})
rclamp clamp_s clamp 1k
rclampb clampb_s clampb 1k
vsel sel_s 0 pwl(0 0 {tsel} 0 {tsel+1n} {vsup})
vselb selb_s 0 pwl(0 {vsup} {tsel} {vsup} {tsel+1n} 0)
rsel sel_s sel 1k
rselb selb_s selb 1k

* PTAT reference into the pin
iib 0 IBIAS {ibias}
rib IBIAS 0 10meg
cib IBIAS 0 1p

xbias vdda_bias 0 IBIAS en enb rng rngb VCM VBGM ish_i ish_q isq_i isq_q gmt gmc bias

* receiving diodes for the outputs not used here
vmish_i ish_i dish_i 0
vmish_q ish_q dish_q 0
vmisq_i isq_i disq_i 0
vmisq_q isq_q disq_q 0
xdish_i dish_i dish_i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdish_q dish_q dish_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisq_i disq_i disq_i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisq_q disq_q disq_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shaper stand-in, 50 mV peak differential on VCM through 10 kohm a side
evcm vcm_buf 0 VCM 0 1
vsigp sigp vcm_buf sin(0 25m {fm} {tclamp} 0 0)
vsign sign vcm_buf sin(0 25m {fm} {tclamp} 0 180)
rsigp sigp inp 10k
rsign sign inn 10k

xcpl VDDA 0 VBGM inp inn clamp clampb gp gn coupler
xgm VDDA 0 gp gn gmt gmc dp dn gm
xmux 0 dp dn sel selb mp mn mux

* summer stand-in through the mixer's on switch
vidp dpx mp 0
vidn dnx mn 0
xswp outp VDDD dpx outp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn outn VDDD dnx outn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldp outp outp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
xldn outn outn VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58


.save v(VDDA) v(VCM) v(VBGM) v(inp) v(inn) v(gp) v(gn) v(dp) v(dn) v(outp) v(mp)
.save i(vidp) i(vidn) i(vbm) i(vmish_i) i(vmish_q) i(vmisq_i) i(vmisq_q)
.save @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xgm.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xmc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 1n 4.9731u 0 1n
let fm = 1.625e6
let tp = 1/fm
let tc = 50n + 2*tp
let t1 = tc + tp
let t2 = tc + 3*tp
let t3 = tc + 4*tp
let t4 = tc + 6*tp

* drain currents into the Gm stage
let idp = i(vidp)
let idn = i(vidn)
let vid = v(inp) - v(inn)
let wt = 2*pi*fm*time
let idp_c1 = idp*cos(wt)
let idp_s1 = idp*sin(wt)
let idp_c3 = idp*cos(3*wt)
let idp_s3 = idp*sin(3*wt)
let vid_c1 = vid*cos(wt)
let vid_s1 = vid*sin(wt)
let vg_c1 = (v(gp) - v(gn))*cos(wt)
let vg_s1 = (v(gp) - v(gn))*sin(wt)
let idd_c1 = (idp - idn)*cos(wt)
let idd_s1 = (idp - idn)*sin(wt)

meas tran idp_dc avg idp from=$&t1 to=$&t2
meas tran idn_dc avg idn from=$&t1 to=$&t2
meas tran pc1 integ idp_c1 from=$&t1 to=$&t2
meas tran ps1 integ idp_s1 from=$&t1 to=$&t2
meas tran pc3 integ idp_c3 from=$&t1 to=$&t2
meas tran ps3 integ idp_s3 from=$&t1 to=$&t2
meas tran vc1 integ vid_c1 from=$&t1 to=$&t2
meas tran vs1 integ vid_s1 from=$&t1 to=$&t2
meas tran gc1 integ vg_c1 from=$&t1 to=$&t2
meas tran gs1 integ vg_s1 from=$&t1 to=$&t2
meas tran dc1a integ idd_c1 from=$&t1 to=$&t2
meas tran ds1a integ idd_s1 from=$&t1 to=$&t2
meas tran dc1b integ idd_c1 from=$&t3 to=$&t4
meas tran ds1b integ idd_s1 from=$&t3 to=$&t4

let tw = t2 - t1
let a1 = 2/tw*sqrt(pc1^2 + ps1^2)
let a3 = 2/tw*sqrt(pc3^2 + ps3^2)
let v1 = 2/tw*sqrt(vc1^2 + vs1^2)
let g1 = 2/tw*sqrt(gc1^2 + gs1^2)
let ph_a = 180/pi*atan(ds1a/dc1a) + 180*(dc1a lt 0)
let ph_b = 180/pi*atan(ds1b/dc1b) + 180*(dc1b lt 0)
let amp_a = 2/tw*sqrt(dc1a^2 + ds1a^2)
let amp_b = 2/tw*sqrt(dc1b^2 + ds1b^2)

* headroom
let mpair = @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mcasc = @m.xgm.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let mtail = @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat]
meas tran pair_margin min mpair from=$&t1 to=$&t2
meas tran casc_margin min mcasc from=$&t1 to=$&t2
meas tran tail_margin min mtail from=$&t1 to=$&t2
meas tran pair_vds min @m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] from=$&t1 to=$&t2
meas tran tail_vds avg @m.xgm.xmt.msky130_fd_pr__nfet_01v8[vds] from=$&t1 to=$&t2

* static figures
let mux_v = v(mp) - v(dp)
meas tran mux_drop avg mux_v from=$&t1 to=$&t2
meas tran vcm avg v(VCM) from=$&t1 to=$&t2
meas tran vbgm avg v(VBGM) from=$&t1 to=$&t2
meas tran vout avg v(outp) from=$&t1 to=$&t2
meas tran ibias_dd avg i(vbm) from=$&t1 to=$&t2
meas tran vdda avg v(VDDA) from=$&t1 to=$&t2
meas tran ish_i avg i(vmish_i) from=$&t1 to=$&t2
meas tran isq_i avg i(vmisq_i) from=$&t1 to=$&t2

echo
let drain_dc_p_ua = idp_dc*1e6
let drain_dc_n_ua = idn_dc*1e6
let drain_amp_ua = a1*1e6
let g_ms = a1/v1*1e3
let hd3_dbc = 20*log10(a3/a1)
let vid_mv = v1*1e3
let vgate_mv = g1*1e3
let mux_drop_mv = mux_drop*1e3
let bias_power_mw = ibias_dd*vdda*1e3
let sel_phase_deg = ph_b - ph_a
let sel_gain_db = 20*log10(amp_b/amp_a)
print drain_dc_p_ua drain_dc_n_ua drain_amp_ua vid_mv vgate_mv g_ms hd3_dbc
print pair_margin casc_margin tail_margin pair_vds tail_vds vout
print mux_drop_mv vcm vbgm bias_power_mw sel_phase_deg sel_gain_db
let ish_i_ua = ish_i*1e6
let isq_i_ua = isq_i*1e6
print ish_i_ua isq_i_ua
.endc
.end
