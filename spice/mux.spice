* mux
.subckt mux VSS inp inn sel selb outp outn

* Each well sits on the Gm drain side, below the mixer side by the drop. The slight forward bias
* lowers the threshold, and at ss_cold the switch sees barely more than its threshold (VSG near
* 0.6 V), so w=60 keeps the drop near 0.1 V there. The junctions stay under 0.15 V of forward bias.

* straight pair, on while sel is low
xsp inp sel outp inp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsn inn sel outn inn sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* crossed pair, on while selb is low
xcp inp selb outn inp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcn inn selb outp inn sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* nmos halves of each switch
* The pfet's VSG is V(OUT), which follows VDDA, so in weak inversion at ss_cold VDDA ripple swung its
* drop and with it the Gm drain and the tone (spurs at fc +/- fm/2). The nfet gate sits on VDDD, which
* leaves about 0.4 V of overdrive at ss_cold and holds the drop there. w=4, because each nfet adds
* capacitance at the mixer input, where w=10 cost 3.8 dB of ripple spur on the carrier side at ss_cold.
xnsp inp selb outp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsn inn selb outn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp inp sel outn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn inn sel outp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mux
