mudtone baseband_fit: whole modulator with the carrier static, wide range, I and Q at the outputs in both mux states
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
.include ../../spice/rf_core.spice
.include ../../spice/ctrl_logic.spice
.include ../../spice/baseband.spice
.include ../../spice/mudtone_tx.spice

.param vdd=1.8 vddd=1.8 data=0 ripple=0
.param range=1 lo_run=0 lo_from=0
* DATA flips six periods later than in tx_wide, so that sel swaps eight periods after READY
.param flip_periods=12.5
.include ../pins.spice

* Three periods after READY, once the chain's amplitude has settled, the carrier turns from LO0 to
* LO90 for seven periods, so the outputs carry I, then Q through the swap, then I again. The Q
* records sit about the swap as the two records of tx_wide do, two periods ending at the swap and
* two from sixteen carrier periods after it, so the crossed one holds the same part of the Q path's
* response to the swap. A turn moves one path's drains between the outputs and dump, which changes
* the Miller load on its Gm gates and disturbs its shaper for about a period and a half, so each
* record starts at least two periods after the turn before it. The I records are a period each.
.param lo_turn={tfirst + 10.2*tbb} lo_turn_width={7*tbb} lo_turn_period=1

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

.save v(READY) v(VDDA) v(DATA) v(xdut.sel) v(LO0) v(OUTP) v(OUTN) i(vload_p) i(vload_n) i(vcap_p) i(vcap_n)

.csparam tstop={lo_turn + lo_turn_width + 3.1*tbb}
.csparam tmax={tbb/600}

.control
tran $&tmax $&tstop 0 $&tmax
write baseband_fit.raw v(READY) v(VDDA) v(DATA) v(xdut.sel) v(LO0) v(OUTP) v(OUTN) i(vload_p) i(vload_n) i(vcap_p) i(vcap_n)
.endc
.end
