mudtone shaper_narrow: whole modulator with the carrier static, I then Q then I at the outputs, param range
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
.param range=0 lo_run=0 lo_from=0
.include pins.spice

* READY rises about seven tone periods after the first bbi edge. Three periods later, once the
* chain's amplitude has settled after READY, the carrier turns from LO0 to LO90 for 3.1 periods, so
* the outputs carry I, then Q, then I again. Each record is a whole period. A turn moves one path's
* drains between the outputs and dump, which changes the Miller load on its Gm gates and disturbs
* its shaper for about a period and a half, so a record starts two periods after the turn before it.
* The Q record sits midway between the two I records, which cancels a slow drift of both paths.
.param lo_turn={tfirst + 10.2*tbb} lo_turn_width={3.1*tbb} lo_turn_period=1

xdut VDDA VDDD 0 LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY mudtone_tx
vcap_p OUTP cap_p 0
vcap_n OUTN cap_n 0
cload_p cap_p 0 0.5p
cload_n cap_n 0 0.5p

* current scale
* A copy of one summer load per output, held at that output's VSG by voltage-controlled sources,
* gives the load current, and with the load capacitor's current the current that the mixer passes.
* The copies stand after the DUT, so each mismatch draw of the DUT is that of tx_wide. mult=1e9
* scales the kit's mismatch term, which goes as 1/sqrt(l*w*mult), to nothing and leaves one device,
* so that the copies are nominal in every draw.
eload_s load_s 0 VDDA 0 1
eload_p load_gp 0 OUTP 0 1
eload_n load_gn 0 OUTN 0 1
vload_p load_dp load_gp 0
vload_n load_dn load_gn 0
xload_p load_dp load_dp load_s load_s sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 mult=1e9 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_n load_dn load_dn load_s load_s sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 mult=1e9 ad=1.015 as=1.015 pd=7.58 ps=7.58

* headroom copies
* Device parameters inside the RF core are not available once it is extracted. Nominal copies of the
* on mixer switch and of both Gm stages, every terminal held at the voltage of its DUT node, give the
* threshold and the saturation voltages. A copy misses the DUT's own mismatch, a few mV of margin.
ecopy_vddd copy_vddd 0 VDDD 0 1
ecopy_out copy_out 0 OUTP 0 1
ecopy_dip copy_dip 0 xdut.xrf.dip 0 1
ecopy_dump copy_dump 0 xdut.xrf.dump 0 1
xcopy_switch copy_out copy_vddd copy_dip copy_dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 mult=1e9 ad=2.9 as=2.9 pd=20.58 ps=20.58
ecopy_gmt copy_gmt 0 xdut.gmt 0 1
ecopy_gmc copy_gmc 0 xdut.gmc 0 1
ecopy_gip copy_gip 0 xdut.xrf.gip 0 1
ecopy_gin copy_gin 0 xdut.xrf.gin 0 1
ecopy_mip copy_mip 0 xdut.xrf.mip 0 1
ecopy_min copy_min 0 xdut.xrf.min 0 1
xcopy_i1 copy_mip copy_gip copy_spi 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 m=40 mult=1e9 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcopy_i2 copy_min copy_gin copy_sni 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 m=40 mult=1e9 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcopy_irp copy_spi copy_taili 0 sky130_fd_pr__res_high_po_5p73 l=4 mult=1e9
xcopy_irn copy_sni copy_taili 0 sky130_fd_pr__res_high_po_5p73 l=4 mult=1e9
xcopy_ic copy_taili copy_gmc copy_t0i 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=1e9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_it copy_t0i copy_gmt 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 m=16 mult=1e9 ad=3.48 as=3.48 pd=24.58 ps=24.58
ecopy_gqp copy_gqp 0 xdut.xrf.gqp 0 1
ecopy_gqn copy_gqn 0 xdut.xrf.gqn 0 1
ecopy_mqp copy_mqp 0 xdut.xrf.mqp 0 1
ecopy_mqn copy_mqn 0 xdut.xrf.mqn 0 1
xcopy_q1 copy_mqp copy_gqp copy_spq 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 m=40 mult=1e9 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcopy_q2 copy_mqn copy_gqn copy_snq 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 m=40 mult=1e9 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcopy_qrp copy_spq copy_tailq 0 sky130_fd_pr__res_high_po_5p73 l=4 mult=1e9
xcopy_qrn copy_snq copy_tailq 0 sky130_fd_pr__res_high_po_5p73 l=4 mult=1e9
xcopy_qc copy_tailq copy_gmc copy_t0q 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=1e9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_qt copy_t0q copy_gmt 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 m=16 mult=1e9 ad=3.48 as=3.48 pd=24.58 ps=24.58

.save v(READY) v(LO0) v(VDDA) v(VDDD) v(OUTP) v(OUTN) i(vload_p) i(vload_n) i(vcap_p) i(vcap_n)
.save v(xdut.xrf.dip) v(xdut.xrf.mip) v(xdut.xrf.dqp) v(xdut.xrf.mqp)
.save v(xdut.vi2p) v(xdut.vi2n) v(xdut.vq2p) v(xdut.vq2n) v(xdut.xrf.gip) v(xdut.xrf.gin) v(xdut.xrf.gqp) v(xdut.xrf.gqn)
.save @m.xcopy_switch.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xcopy_i1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcopy_i1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcopy_q1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcopy_q1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcopy_ic.msky130_fd_pr__nfet_01v8[vds] @m.xcopy_ic.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcopy_it.msky130_fd_pr__nfet_01v8[vds] @m.xcopy_it.msky130_fd_pr__nfet_01v8[vdsat]

.csparam tturn={lo_turn}
.csparam tstop={lo_turn + 6.2*tbb}
.csparam tmax={tbb/600}
.csparam tbb={tbb}

.control
tran $&tmax $&tstop 0 $&tmax
write shaper_narrow.raw v(READY) v(LO0) v(VDDA) v(OUTP) v(OUTN) i(vload_p) i(vload_n) i(vcap_p) i(vcap_n) v(xdut.vi2p) v(xdut.vi2n) v(xdut.vq2p) v(xdut.vq2n) v(xdut.xrf.gip) v(xdut.xrf.gin) v(xdut.xrf.gqp) v(xdut.xrf.gqn)

* record windows, a period each
let i_from = tturn - 1.1*tbb
let i_to = tturn - 0.1*tbb
let q_from = tturn + 2*tbb
let q_to = tturn + 3*tbb

* drain currents at the outputs
let wt = 2*pi*time/tbb
let diff = i(vload_p) - i(vcap_p) - i(vload_n) + i(vcap_n)
let dc = diff*cos(wt)
let ds = diff*sin(wt)
meas tran i_dc avg diff from=$&i_from to=$&i_to
meas tran q_dc avg diff from=$&q_from to=$&q_to
meas tran i_c integ dc from=$&i_from to=$&i_to
meas tran i_s integ ds from=$&i_from to=$&i_to
meas tran q_c integ dc from=$&q_from to=$&q_to
meas tran q_s integ ds from=$&q_from to=$&q_to

* Each path's DC against its tone gives that path's share of the carrier at the mixer output, and
* the swap flips only the sign of Q's share, so both symbols carry the same carrier. In a mismatch
* draw the DC also holds the offset of the DUT's summer loads against the nominal copies.
let i_amp = 2*sqrt(i_c^2 + i_s^2)/tbb
let q_amp = 2*sqrt(q_c^2 + q_s^2)/tbb
let carrier = sqrt(i_dc^2 + q_dc^2)/((i_amp + q_amp)/2)
let carrier_est_dbc = 20*log10(carrier)
let dc_i_pct = 100*i_dc/i_amp
let dc_q_pct = 100*q_dc/q_amp

* mixer switch drive, VDDD - V(OUT) - VT of the on switch, whose p-well sits on dump
* The lowest value includes the tone on OUTP, which is larger here at baseband than at the carrier,
* where the output capacitance shunts the summer.
let drive = v(VDDD) - v(OUTP) - @m.xcopy_switch.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran drive_avg avg drive from=$&i_from to=$&i_to
meas tran drive_min min drive from=$&i_from to=$&i_to
let switch_drive_mv = 1000*drive_avg
let switch_drive_min_mv = 1000*drive_min

* headroom of each Gm stage while its drains are on the outputs, and the drop of the on mux switches
let pair_i = @m.xcopy_i1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcopy_i1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_q = @m.xcopy_q1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcopy_q1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let casc = @m.xcopy_ic.msky130_fd_pr__nfet_01v8[vds] - @m.xcopy_ic.msky130_fd_pr__nfet_01v8[vdsat]
let tail = @m.xcopy_it.msky130_fd_pr__nfet_01v8[vds] - @m.xcopy_it.msky130_fd_pr__nfet_01v8[vdsat]
let drop_i = v(xdut.xrf.dip) - v(xdut.xrf.mip)
let drop_q = v(xdut.xrf.dqp) - v(xdut.xrf.mqp)
meas tran pair_i_min min pair_i from=$&i_from to=$&i_to
meas tran pair_q_min min pair_q from=$&q_from to=$&q_to
meas tran casc_min min casc from=$&i_from to=$&i_to
meas tran tail_min min tail from=$&i_from to=$&i_to
meas tran drop_i_max max drop_i from=$&i_from to=$&i_to
meas tran drop_q_max max drop_q from=$&q_from to=$&q_to
let summer_v = v(VDDA) - v(OUTP)
let mixer_v = v(OUTP) - v(xdut.xrf.dip)
meas tran summer_avg avg summer_v from=$&i_from to=$&i_to
meas tran mixer_avg avg mixer_v from=$&i_from to=$&i_to
meas tran drain_avg avg v(xdut.xrf.mip) from=$&i_from to=$&i_to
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
rusage totcputime
.endc
.end
