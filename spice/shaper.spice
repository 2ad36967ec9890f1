.subckt shaper VDDA VSS bbi bbib bbq bbqb run runb rng rngb VCM ish_i ish_q isq_i isq_q vi2p vi2n vq2p
+ vq2n

* I path bias
* The pbias diode runs 8 units, because from power-down it must slew the PMOS gate line of both
* OTAs within a fraction of a tone period, ahead of the cascode biases.
xidsh ish_i ish_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinpb ipbias ish_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xippb ipbias ipbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinpc ipcas ish_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, 0.3 V across the sources
xippc ipcas ipcas VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xipnc incas ipbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode, 0.25 V across the sinks
xinnc incas incas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* I square-wave steer
xidsq isq_i isq_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3/12 of isq sets 50 mV at V2
xitsq isteer isq_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirsq iswitch run isteer VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihsq VDDA runb isteer VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xissn vi1n bbi iswitch VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xissp vi1p bbib iswitch VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I first integrator
xiota1 VDDA VSS vi2n vi2p vi1n vi1p vi1p vi1n vi1p vi1n VCM ish_i ipbias ipcas incas ota_fc
xicap1 vi1p vi1n rng VDDA capbank
* Replica of the V2 load on V1 keeps C1 and C2 equal, so Q holds in both ranges.
xildap vi1p vi1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xildan vi1n vi1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* I second integrator
xiota2 VDDA VSS vi1p vi1n vi1p vi1n vi2p vi2n vi2p vi2n VCM ish_i ipbias ipcas incas ota_fc
xicap2 vi2p vi2n rng VDDA capbank

* Q path bias
* The pbias diode runs 8 units, because from power-down it must slew the PMOS gate line of both
* OTAs within a fraction of a tone period, ahead of the cascode biases.
xqdsh ish_q ish_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnpb qpbias ish_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqppb qpbias qpbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqnpc qpcas ish_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, 0.3 V across the sources
xqppc qpcas qpcas VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqpnc qncas qpbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode, 0.25 V across the sinks
xqnnc qncas qncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Q square-wave steer
xqdsq isq_q isq_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3/12 of isq sets 50 mV at V2
xqtsq qsteer isq_q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqrsq qswitch run qsteer VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqhsq VDDA runb qsteer VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqssn vq1n bbq qswitch VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqssp vq1p bbqb qswitch VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q first integrator
xqota1 VDDA VSS vq2n vq2p vq1n vq1p vq1p vq1n vq1p vq1n VCM ish_q qpbias qpcas qncas ota_fc
xqcap1 vq1p vq1n rng VDDA capbank
* Replica of the V2 load on V1 keeps C1 and C2 equal, so Q holds in both ranges.
xqldap vq1p vq1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xqldan vq1n vq1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Q second integrator
xqota2 VDDA VSS vq1p vq1n vq1p vq1n vq2p vq2n vq2p vq2n VCM ish_q qpbias qpcas qncas ota_fc
xqcap2 vq2p vq2n rng VDDA capbank
.ends
