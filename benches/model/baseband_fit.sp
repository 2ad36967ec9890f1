mudtone baseband_fit: baseband chain with the carrier static, wide range, both mux states in one run
.include ../../spice/bias.spice
.include ../../spice/inbuf.spice
.include ../../spice/ota_fc.spice
.include ../../spice/capbank.spice
.include ../../spice/shaper_path.spice
.include ../../spice/shaper.spice
.include ../../spice/mux.spice
.include ../../spice/coupler.spice
.include ../../spice/gm.spice
.include ../../spice/mixer.spice
.include ../../spice/summer.spice
.include ../../spice/ctrl_logic.spice
.include ../../spice/baseband.spice

.param vdd=1.8 vddd=1.8 data=0 ripple=0
* DATA flips as in tx_wide, so sel swaps two periods after READY and both mux states are recorded
.param flip_periods=6.5
.param range=1 lo_run=0 lo_from=0
.include ../pins.spice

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

.save v(READY) v(VDDA) v(DATA) v(xchain.sel) i(vsip) i(vsin) i(vsqp) i(vsqn) v(OUTP_I) v(OUTN_I) v(OUTP_Q) v(OUTN_Q)

.csparam tstop={tend}
.csparam tmax={tbb/600}

.control
tran $&tmax $&tstop 0 $&tmax
write baseband_fit.raw v(READY) v(VDDA) v(DATA) v(xchain.sel) i(vsip) i(vsin) i(vsqp) i(vsqn) v(OUTP_I) v(OUTN_I) v(OUTP_Q) v(OUTN_Q)
.endc
.end
