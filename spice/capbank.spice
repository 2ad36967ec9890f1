.subckt capbank A B rng VDDA

* fixed unit
* Sized against the extracted core, whose wiring and floating narrow-range plates add about
* 0.25 pF across each integrator in the wide range.
xca0 A B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb0 B A sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* narrow-range units, nine a side on one switch
* In the wide range the switched plates float and only the off switches define their DC.
xca1 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca2 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca3 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca4 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca5 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca6 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca7 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca8 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xca9 A na sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa na rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcb1 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb2 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb3 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb4 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb5 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb6 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb7 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb8 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb9 B nb sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb nb rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends capbank
