.subckt shaper_path VDDA VSS bb bbb run runb rng VCM ish isq v1p v1n v2p v2n fbp fbn s1p s1n s2p s2n
* fbp, fbn (biquad feedback from v2) and s1, s2 (each OTA's common-mode sense) are tied in the shaper,
* and left as ports so that the loops bench can open one loop of the real path

* bias
* The pbias diode runs 8 units, because from power-down it must slew the PMOS gate line of both
* OTAs within a fraction of a tone period, ahead of the cascode biases.
xdsh ish ish VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpb pbias ish VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppb pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpc pcas ish VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, 0.3 V across the sources
xppc pcas pcas VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpnc ncas pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode, 0.25 V across the sinks
xnnc ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.1 pF keeps the cascode gate line within 1% when the run edge couples into the OTA outputs
xcnc VSS ncas VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* square-wave steer
xdsq isq isq VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter of isq sets 50 mV at V2, in strong inversion so that I and Q match
xtsq steer isq VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsq switch run steer VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the steer node near its running level while run is low, so V1 takes no charge at the start
xhsq VDDA runb steer VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While run is low, half-size sinks draw the same common-mode current from both V1 nodes, so the
* V1 common mode does not step when the square wave starts. Each has its own sink, because a
* shared one would short V1 through the two switches.
xisp idlep isq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisn idlen isq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsp v1p runb idlep VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsn v1n runb idlen VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the idle sinks run from VDDA once run is high, so their drains never fall and kick isq
xhip VDDA run idlep VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin VDDA run idlen VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssn v1n bb switch VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssp v1p bbb switch VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first integrator
xota1 VDDA VSS fbn fbp v1n v1p v1p v1n s1p s1n VCM ish pbias pcas ncas ota_fc
xcap1 v1p v1n rng VDDA capbank
* Replica of the V2 load on V1 keeps C1 and C2 equal, so Q holds in both ranges.
xldap v1p v1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xldan v1n v1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second integrator
xota2 VDDA VSS v1p v1n v1p v1n v2p v2n s2p s2n VCM ish pbias pcas ncas ota_fc
xcap2 v2p v2n rng VDDA capbank
.ends shaper_path
