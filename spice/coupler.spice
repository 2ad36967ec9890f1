* coupler
.subckt coupler VDDA VSS VBGM inp inn clamp clampb gp gn

* coupling caps, top plate on the gate side
* Four 1 pF units a side keep about 0.92 of V2 on the gate against the Gm pair's 0.36 pF. The
* units stay under the 40 um plate width that the kit's DRC deck allows (capm.6).
xcp gp inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=4 mult=4
xcn gn inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=4 mult=4

* pseudo-resistors
* each side is two back-to-back pmos with gate, source and well on the middle node, so that
* one device always sits at zero vgs and the dc path stays in the gigaohm range
xrpa gp mp mp mp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpb VBGM mp mp mp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrna gn mn mn mn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnb VBGM mn mn mn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp switches, wells at VBGM
xsp gp clampb VBGM VBGM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn gn clampb VBGM VBGM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-size dummies driven by clamp take back the channel charge released at the clamp edge
xdp gp clamp gp VBGM sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn gn clamp gn VBGM sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends coupler
