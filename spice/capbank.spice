.subckt capbank A B rng VDDA

* fixed unit
* smaller than the switched units to allow for the OTA output gate capacitors
xca0 A B sky130_fd_pr__cap_mim_m3_1 w=14.77 l=14.77
xcb0 B A sky130_fd_pr__cap_mim_m3_1 w=14.77 l=14.77

* narrow-range units
* In the wide range the switched plates float and only the off switches define their DC.
xca1 A na1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa1 na1 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1 B nb1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb1 nb1 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2 A na2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa2 na2 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2 B nb2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb2 nb2 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca3 A na3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa3 na3 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3 B nb3 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb3 nb3 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca4 A na4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa4 na4 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4 B nb4 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb4 nb4 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca5 A na5 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa5 na5 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb5 B nb5 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb5 nb5 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca6 A na6 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa6 na6 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb6 B nb6 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb6 nb6 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca7 A na7 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa7 na7 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb7 B nb7 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb7 nb7 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca8 A na8 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa8 na8 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb8 B nb8 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb8 nb8 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca9 A na9 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsa9 na9 rng B VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb9 B nb9 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xsb9 nb9 rng A VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
