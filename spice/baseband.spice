.subckt mudtone_baseband VDDA VDDD VSS BBI BBQ DATA RANGE ENABLE IBIAS READY bb_i bb_ib bb_q bb_qb run
+ runb rng VCM ish isq VBGM clamp clampb gmt gmc sel selb en

* input buffers, logic and gate drivers
xinbuf VDDD VSS BBI BBQ DATA RANGE ENABLE bb_i bb_ib bb_q bb_qb clk_bb data_d range_d en_d en enb
+ sel_l clamp_l run_l rng_l ready_l sel selb clamp clampb run runb rng rngb READY inbuf
xctrl clk_bb en_d data_d range_d sel_l clamp_l run_l rng_l ready_l ctrl_logic vddd={vddd}

* bias
* Both paths share one ish line and one isq line, so the mirror outputs' mismatch is common to
* I and Q and only the shaper's own tails and steer devices set the I/Q error.
xbias VDDA VSS IBIAS en enb rng rngb VCM VBGM ish ish isq isq gmt gmc bias
.ends mudtone_baseband
