.subckt capbank A B rng VDDA

* fixed unit
* Sized against the extracted core, whose wiring and floating narrow-range plates add about
* 0.25 pF across each integrator in the wide range.
xca0 A B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb0 B A sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* narrow-range units, nine a side on one switch
* In the wide range the switched plates float and only the off switches define their DC.
* 15.2 um units centre the narrow-range f0 at tt. That C is nearly all MIM, so its f0 spreads with the
* MIM corner more than the wide range's, and larger units put the tone on its roll-off at ss_cold.
xca1 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca2 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca3 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca4 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca5 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca6 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca7 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca8 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xca9 A na sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xsa na rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcb1 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb2 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb3 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb4 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb5 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb6 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb7 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb8 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xcb9 B nb sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xsb nb rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends capbank
