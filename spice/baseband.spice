.subckt mudtone_baseband VDDA VDDD VSS BBI BBQ DATA RANGE ENABLE IBIAS READY dip din dqp dqn en

* input buffers, logic and gate drivers
xinbuf VDDD VSS BBI BBQ DATA RANGE ENABLE bb_i bb_ib bb_q bb_qb clk_bb data_d range_d en_d en enb
+ sel_l clamp_l run_l rng_l ready_l sel selb clamp clampb run runb rng rngb READY inbuf
xctrl clk_bb en_d data_d range_d sel_l clamp_l run_l rng_l ready_l ctrl_logic vddd={vddd}

* bias
* Both paths share one ish line and one isq line, so the mirror outputs' mismatch is common to
* I and Q and only the shaper's own tails and steer devices set the I/Q error.
xbias VDDA VSS IBIAS en enb rng rngb VCM VBGM ish ish isq isq igm_i igm_q bias

* sign swap, coupling and gm stages
xmux_i VCM vi2p vi2n VSS VDDD mip min mux
xmux_q VCM vq2p vq2n sel selb mqp mqn mux
xcoupler_i VDDA VSS VBGM mip min clamp clampb gip gin coupler
xcoupler_q VDDA VSS VBGM mqp mqn clamp clampb gqp gqn coupler
xgm_i VDDA VSS gip gin igm_i dip din gm
xgm_q VDDA VSS gqp gqn igm_q dqp dqn gm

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
cw_vcm VCM VSS 50f
cw_vbgm VBGM VSS 30f
.ends mudtone_baseband
