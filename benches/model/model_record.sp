mudtone model_record: pseudo-random data through the behavioural model, param range
.param vdd=1.8 vddd=1.8 range=1
.param fm={range > 0.5 ? 1.625e6 : 81.25e3}
.param fc=416e6 tlo={1/fc} tbb={1/fm}
.param tfirst=10n tenable={tfirst + tbb - 20n}
.param symbols=256 symbol_periods=2 points=16

vdda VDDA 0 {vdd}
vrange RANGE 0 {range*vddd}
venable ENABLE 0 pwl(0 0 {tenable} 0 {tenable + 1.25n} {vddd})

* The carrier phases and the tone are smooth functions of time and the data comes from a digital
* source, so no breakpoint falls inside a symbol and the step stays locked to the carrier there.
* The carrier edges take about 120 ps (10 to 90%), against 40 ps at the pins.
blo0 LO0 0 v={vddd/2*(1 + tanh((cos(2*pi*fc*(time - 1.125*tlo)) - 0.70710678)/0.1))}
blo90 LO90 0 v={vddd/2*(1 + tanh((cos(2*pi*fc*(time - 1.375*tlo)) - 0.70710678)/0.1))}
blo180 LO180 0 v={vddd/2*(1 + tanh((cos(2*pi*fc*(time - 1.625*tlo)) - 0.70710678)/0.1))}
blo270 LO270 0 v={vddd/2*(1 + tanh((cos(2*pi*fc*(time - 1.875*tlo)) - 0.70710678)/0.1))}
bbbi BBI 0 v={vddd/2*(1 + tanh(sin(2*pi*fm*(time - tfirst))/0.01))}
bbbq BBQ 0 v={vddd/2*(1 + tanh(sin(2*pi*fm*(time - tfirst - tbb/4))/0.01))}

* logic, with the data bits from data.txt, which the command writes beside this deck
.model record_data d_source(input_file="data.txt")
.model record_in adc_bridge(in_low={vddd/2 - 1u} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model record_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model record_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"]
ain [BBI ENABLE RANGE] [clk_q en_q range_q] record_in
adata [data_q] record_data
actrl [clk_q en_q data_q range_q] [sel_q clamp_q run_q rng_q ready_q] record_rtl
aout [sel_q ready_q] [sel READY] record_out

* The command adds the .model card mudtone_fit with the fitted parameters.
nmodel VDDA 0 LO0 LO90 LO180 LO270 BBI BBQ sel OUTP OUTN mudtone_fit
cload_p OUTP 0 0.5p
cload_n OUTN 0 0.5p
bout OUT 0 v={v(OUTP) - v(OUTN)}

.save v(OUT) v(sel) v(READY)
.csparam tstop={tfirst + (9 + symbol_periods*(symbols - 1) + 0.05)*tbb}
.csparam tstep={tlo/points}

.control
pre_osdi $ROOT/build/model/mudtone.osdi
tran $&tstep $&tstop 0 $&tstep
write model_record.raw v(OUT) v(sel) v(READY)
.endc
.end
