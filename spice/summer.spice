.subckt summer VDDA outp outn dump en

* output loads
* w=3.5 gives VSG 0.85 V at tt, 0.74 V at ff_hot and 0.98 V at ss_cold: the least that keeps 0.2 V of
* mixer switch drive at ff_hot with VDDD 0.1 V under VDDA, and the most the mux allows at ss_cold
xpp outp outp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpn outn outn VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58

* dump load, two copies for equal VSG at 2 IB
xpd1 dump dump VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpd2 dump dump VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58

* power-down hold
* With no Gm current the running carrier pumps the three nodes, and with dump the mixer's p-well,
* above VDDA. Standard-threshold devices, because VDDD may sit 0.1 V below VDDA while they are off.
xhp outp en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn outn en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd dump en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends summer
