.subckt summer VDDA outp outn dump en

* output loads
* w=6 gives VSG 0.73 V at tt and 0.86 V at ss_cold, the most the headroom allows
xpp outp outp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpn outn outn VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dump load, two copies for equal VSG at 2 IB
xpd1 dump dump VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd2 dump dump VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down hold
* With no Gm current the running carrier pumps the three nodes, and with dump the mixer's p-well,
* above VDDA. Standard-threshold devices, because VDDD may sit 0.1 V below VDDA while they are off.
xhp outp en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn outn en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd dump en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends summer
