.subckt ctrl_logic clk_bb en_d data_d range_d sel_l clamp_l run_l rng_l ready_l vddd=1.8

* The input bridges have no unknown band, because a 0 to x to 1 input is two rising edges in Verilog.
.model ctrl_in adc_bridge(in_low={vddd/2 - 1u} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"]

ain [clk_bb en_d data_d range_d] [clk_q en_q data_q range_q] ctrl_in
actrl [clk_q en_q data_q range_q] [sel_q clamp_q run_q rng_q ready_q] ctrl_rtl
aout [sel_q clamp_q run_q rng_q ready_q] [sel_l clamp_l run_l rng_l ready_l] ctrl_out
.ends ctrl_logic
