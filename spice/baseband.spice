.subckt mudtone_baseband VDDA VDDD VSS BBI BBQ DATA RANGE ENABLE IBIAS READY dip din dqp dqn en

* input buffers, logic and gate drivers
xinbuf VDDD VSS BBI BBQ DATA RANGE ENABLE bb_i bb_ib bb_q bb_qb clk_bb data_d range_d en_d en enb
+ sel_l clamp_l run_l rng_l ready_l sel selb clamp clampb run runb rng rngb READY inbuf
xctrl clk_bb en_d data_d range_d sel_l clamp_l run_l rng_l ready_l ctrl_logic vddd={vddd}

* bias
* Both paths share one ish line and one isq line, so the mirror outputs' mismatch is common to
* I and Q and only the shaper's own tails and steer devices set the I/Q error.
xbias VDDA VSS IBIAS en enb rng rngb VCM VBGM ish ish isq isq gmt gmc bias

* coupling and gm stages
xcoupler_i VDDA VSS VBGM vi2p vi2n clamp clampb gip gin coupler
xcoupler_q VDDA VSS VBGM vq2p vq2n clamp clampb gqp gqn coupler
xgm_i VDDA VSS gip gin gmt gmc mip min gm
xgm_q VDDA VSS gqp gqn gmt gmc mqp mqn gm

* sign swap on the drain currents, with a fixed copy on I for equal drain loads
xmux_i VSS mip min VSS VDDD dip din mux
xmux_q VSS mqp mqn sel selb dqp dqn mux

* sine shapers, last
xshaper VDDA VSS bb_i bb_ib bb_q bb_qb run runb rng VCM ish ish isq isq vi2p vi2n vq2p vq2n shaper

* estimated wire loads
cw_vi2p vi2p VSS 15f
cw_vi2n vi2n VSS 15f
cw_vq2p vq2p VSS 15f
cw_vq2n vq2n VSS 15f
cw_mip mip VSS 10f
cw_min min VSS 10f
cw_mqp mqp VSS 10f
cw_mqn mqn VSS 10f
cw_gip gip VSS 5f
cw_gin gin VSS 5f
cw_gqp gqp VSS 5f
cw_gqn gqn VSS 5f
cw_gmt gmt VSS 20f
cw_gmc gmc VSS 20f
cw_vcm VCM VSS 50f
cw_vbgm VBGM VSS 30f
.ends mudtone_baseband
