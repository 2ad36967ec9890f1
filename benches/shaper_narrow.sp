mudtone shaper_narrow: baseband chain, Gm drain currents through static mixer switches, param range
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

.param vdd=1.8 vddd=1.8 data=0 ripple=0
.param flip_periods=1e6
.param range=0 lo_run=0 lo_from=0
.include pins.spice

vsip dip dip_m 0
vsin din din_m 0
vsqp dqp dqp_m 0
vsqn dqn dqn_m 0
* Each path gets its own mixer copy and summer, so the I and Q drains see equal loads. The chain
* stands after one mixer and summer, as in mudtone_tx, so that a mismatch sample draws the same
* baseband devices as the same sample of tx_wide.
xmixer_i VDDD 0 0 0 dip_m din_m idle_ip idle_in OUTP_I OUTN_I dump_i mixer
xsummer_i VDDA OUTP_I OUTN_I dump_i en summer
xchain VDDA VDDD 0 BBI BBQ DATA RANGE ENABLE IBIAS READY dip din dqp dqn en mudtone_baseband
xmixer_q 0 VDDD 0 0 idle_qp idle_qn dqp_m dqn_m OUTP_Q OUTN_Q dump_q mixer
xsummer_q VDDA OUTP_Q OUTN_Q dump_q en summer
cload_ip OUTP_I 0 0.5p
cload_in OUTN_I 0 0.5p
cload_qp OUTP_Q 0 0.5p
cload_qn OUTN_Q 0 0.5p

.save v(READY) i(vsip) i(vsin) i(vsqp) i(vsqn) v(VDDA) v(VDDD) v(OUTP_I) v(dip_m)
.save v(dip) v(xchain.mip) v(dqp) v(xchain.mqp) v(xchain.vi2p) v(xchain.vi2n) v(xchain.gip) v(xchain.gin) v(xchain.vq2p) v(xchain.vq2n) v(xchain.gqp) v(xchain.gqn)
.save @m.xmixer_i.xip_outp.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xchain.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xchain.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xchain.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xchain.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xchain.xgm_i.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xchain.xgm_i.xmc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xchain.xgm_i.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xchain.xgm_i.xmt.msky130_fd_pr__nfet_01v8[vdsat]

.csparam tstop={tfirst + 9.3*tbb}
.csparam tmax={tbb/600}
.csparam tbb={tbb}

.control
* ready about 7 tone periods after the first bbi edge, then a two-period record with margin
tran $&tmax $&tstop 0 $&tmax
write shaper_narrow.raw v(READY) i(vsip) i(vsin) i(vsqp) i(vsqn) v(xchain.vi2p) v(xchain.vi2n) v(xchain.gip) v(xchain.gin) v(xchain.vq2p) v(xchain.vq2n) v(xchain.gqp) v(xchain.gqn)

* last two tone periods
let t2 = tstop
let t1 = tstop - 2*tbb
let wt = 2*pi*time/tbb
let idiff = i(vsip) - i(vsin)
let qdiff = i(vsqp) - i(vsqn)
let ic = idiff*cos(wt)
let is = idiff*sin(wt)
let qc = qdiff*cos(wt)
let qs = qdiff*sin(wt)
meas tran i_dc avg idiff from=$&t1 to=$&t2
meas tran q_dc avg qdiff from=$&t1 to=$&t2
meas tran i_c integ ic from=$&t1 to=$&t2
meas tran i_s integ is from=$&t1 to=$&t2
meas tran q_c integ qc from=$&t1 to=$&t2
meas tran q_s integ qs from=$&t1 to=$&t2

* Each path's DC against its tone gives that path's share of the carrier at the mixer output, and
* the swap flips only the sign of Q's share, so both symbols carry the same carrier.
let i_amp = (sqrt(i_c^2 + i_s^2))/tbb
let q_amp = (sqrt(q_c^2 + q_s^2))/tbb
let carrier = sqrt(i_dc^2 + q_dc^2)/((i_amp + q_amp)/2)
let carrier_est_dbc = 20*log10(carrier)
let dc_i_pct = 100*i_dc/i_amp
let dc_q_pct = 100*q_dc/q_amp

* mixer switch drive, VDDD - V(OUT) - VT of the on switch, whose p-well sits on dump
* The lowest value includes the tone on OUTP_I, which is larger here at baseband than at the
* carrier, where the output capacitance shunts the summer.
let drive = v(VDDD) - v(OUTP_I) - @m.xmixer_i.xip_outp.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran drive_avg avg drive from=$&t1 to=$&t2
meas tran drive_min min drive from=$&t1 to=$&t2
let switch_drive_mv = 1000*drive_avg
let switch_drive_min_mv = 1000*drive_min

* headroom of the Gm stage and the drop of the on mux switches
let pair_i = @m.xchain.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xchain.xgm_i.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_q = @m.xchain.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xchain.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let casc = @m.xchain.xgm_i.xmc.msky130_fd_pr__nfet_01v8[vds] - @m.xchain.xgm_i.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let tail = @m.xchain.xgm_i.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xchain.xgm_i.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let drop_i = v(dip) - v(xchain.mip)
let drop_q = v(dqp) - v(xchain.mqp)
meas tran pair_i_min min pair_i from=$&t1 to=$&t2
meas tran pair_q_min min pair_q from=$&t1 to=$&t2
meas tran casc_min min casc from=$&t1 to=$&t2
meas tran tail_min min tail from=$&t1 to=$&t2
meas tran drop_i_max max drop_i from=$&t1 to=$&t2
meas tran drop_q_max max drop_q from=$&t1 to=$&t2
let summer_v = v(VDDA) - v(OUTP_I)
let mixer_v = v(OUTP_I) - v(dip_m)
meas tran summer_avg avg summer_v from=$&t1 to=$&t2
meas tran mixer_avg avg mixer_v from=$&t1 to=$&t2
meas tran drain_avg avg v(xchain.mip) from=$&t1 to=$&t2
let summer_vsg_mv = 1000*summer_avg
let mixer_drop_mv = 1000*mixer_avg
let gm_drain_mv = 1000*drain_avg
let pair_margin_mv = 1000*min(pair_i_min, pair_q_min)
let cascode_margin_mv = 1000*casc_min
let tail_margin_mv = 1000*tail_min
let mux_drop_mv = 1000*max(drop_i_max, drop_q_max)
echo carrier_est_dbc = $&carrier_est_dbc
echo dc_i_pct = $&dc_i_pct
echo dc_q_pct = $&dc_q_pct
echo switch_drive_mv = $&switch_drive_mv
echo switch_drive_min_mv = $&switch_drive_min_mv
echo pair_margin_mv = $&pair_margin_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo tail_margin_mv = $&tail_margin_mv
echo mux_drop_mv = $&mux_drop_mv
echo summer_vsg_mv = $&summer_vsg_mv
echo mixer_drop_mv = $&mixer_drop_mv
echo gm_drain_mv = $&gm_drain_mv
.endc
.end
