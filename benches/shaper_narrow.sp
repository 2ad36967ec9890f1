mudtone shaper_narrow: baseband chain in the narrow range, Gm drain currents through static mixer switches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
.param range=0 lo_run=0
.include pins.spice

xchain VDDA VDDD 0 BBI BBQ DATA RANGE ENABLE IBIAS READY dip din dqp dqn en mudtone_baseband
vsip dip dip_m 0
vsin din din_m 0
vsqp dqp dqp_m 0
vsqn dqn dqn_m 0
* each path gets its own mixer copy and summer, so the I and Q drains see equal loads
xmixer_i VDDD 0 0 0 dip_m din_m idle_ip idle_in OUTP_I OUTN_I dump_i mixer
xsummer_i VDDA OUTP_I OUTN_I dump_i en summer
xmixer_q 0 VDDD 0 0 idle_qp idle_qn dqp_m dqn_m OUTP_Q OUTN_Q dump_q mixer
xsummer_q VDDA OUTP_Q OUTN_Q dump_q en summer
cload_ip OUTP_I 0 0.5p
cload_in OUTN_I 0 0.5p
cload_qp OUTP_Q 0 0.5p
cload_qn OUTN_Q 0 0.5p

.save v(READY) i(vsip) i(vsin) i(vsqp) i(vsqn)

.control
* ready about 6 tone periods after enable, then a two-period record with margin
tran 20n 114u 0 20n
write shaper_narrow.raw v(READY) i(vsip) i(vsin) i(vsqp) i(vsqn)
.endc
.end
