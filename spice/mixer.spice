.subckt mixer lo0 lo90 lo180 lo270 ip in qp qn outp outn dump

* every body on dump (isolated p-well), so the switches see no body effect
* l=0.5 because the threshold at minimum length is 0.1 V higher
* w=10 keeps the drop under 50 mV at ss_cold

* ip drain
xip_outp outp lo0 ip dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xip_outn outn lo180 ip dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xip_dump_lo90 dump lo90 ip dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xip_dump_lo270 dump lo270 ip dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* in drain
xin_outp outp lo180 in dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_outn outn lo0 in dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_dump_lo90 dump lo90 in dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_dump_lo270 dump lo270 in dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* qp drain
xqp_outp outp lo90 qp dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqp_outn outn lo270 qp dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqp_dump_lo0 dump lo0 qp dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqp_dump_lo180 dump lo180 qp dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* qn drain
xqn_outp outp lo270 qn dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqn_outn outn lo90 qn dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqn_dump_lo0 dump lo0 qn dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqn_dump_lo180 dump lo180 qn dump sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends mixer
