* bias
.subckt bias VDDA VSS IBIAS en enb rng rngb VCM VBGM ish_i ish_q isq_i isq_q gmt gmc

* input diode and nmos sinks, 2 uA each
* Each is a self-cascode, a w=8 device over the w=1 unit. The reference sink keeps only 0.29 V at
* ss_cold and its drain follows VDDA, so as a plain unit it moved every mirror output by 0.34% for
* 20 mV of VDDA (0.08% now).
xn0u IBIAS IBIAS c0 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn0 c0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnru sr IBIAS cr VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr cr IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfu VBGM IBIAS cf VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnf cf IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnku vbk IBIAS ck VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk ck IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference with resistor-biased cascode
xne vbpc en sr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb vbp vbpc VSS sky130_fd_pr__res_high_po_0p35 l=120
xpc0 vbp vbpc s0 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 s0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull-up on the mirror gates
* Long, because with VDDD 0.1 V under VDDA at ff_hot a short device leaked into vbp, and that leak
* followed VDDA ripple.
xpe vbp en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* always-on reference
* It feeds the VBGM replica, so VBGM keeps its run value with ENABLE low, and the keep-alive
* currents that hold every shaper bias line at a defined level in power-down.
xpk vbk vbk VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep-alive currents, a twentieth of the wide-range lines, on only while ENABLE is low
* The gates are switched rather than the drains, because VDDD may sit 0.1 V below VDDA and a
* drain switch on en then still passes a keep-alive current.
xnkg vbk enb kg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkg kg enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpki ish_i kg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkq ish_q kg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsi isq_i kg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsq isq_q kg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply-up boost, the wide-range currents into ish and isq until the timer runs out
* The keep-alive currents take several microseconds to form the power-down levels after a supply
* ramp, so a release a microsecond later found V1 and V2 far below VCM and settled past two tone
* periods. Until por passes the first inverter, xsw lets four wide-range mirror copies on kg charge
* the lines. Once por sits at VDDA, xpt carries no current and the switch is off, so the power-down
* draw is unchanged, and ENABLE high turns the copies off through kg.
xpt por vbk VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.85 pF in inversion, charged by a few tens of nA from xpt
xct VSS por VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* por rises over microseconds, so the first inverter is long to keep its crossing current low
xtn pw por VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp pw por VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun sg pw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup sg pw VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The switch gate swings rail to rail, so it is fully on while VDDA is still rising and leaks
* little once off.
xsw bs sg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbi ish_i kg bs VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbq ish_q kg bs VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbsi isq_i kg bs VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbsq isq_q kg bs VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* every mirror device is a w=1 unit with m, because a w=1 pfet_01v8 carries about 30% more
* current per width than a w=4 one at the same vsg
* ish outputs, one unit always on and five units for the wide range (0.5 uA a unit). Five, not
* three: the drawn RF core loads each V2 with about 0.3 pF more than the schematic coupler did, and the
* higher OTA current puts the wide-range f0 back (Gm drain current 9.0 against 11.8 uA at ss_cold)
xpia cia vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpib bia vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsia cia rngb bia VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcia ish_i vbpc cia VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpqa cqa vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqb bqa vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsqa cqa rngb bqa VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcqa ish_q vbpc cqa VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isq outputs, two units always on and two for the wide range
xpib2 cib vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpib3 bib vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsib cib rngb bib VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcib isq_i vbpc cib VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpqb2 cqb vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqb3 bqb vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsqb cqb rngb bqb VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcqb isq_q vbpc cqb VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm tail reference, one for both stages so that the I and Q tails differ only by their own devices
* 40 units into a two-unit diode, so that each tail's 16 units charge as fast as with a reference apiece
* the drop across xrg sets the vds of xmtr and of the tails near 0.2 V
xpig cig vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcig gmc vbpc cig VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrg gmc gmt VSS sky130_fd_pr__res_high_po_0p35 l=10
xmcr gmt gmc r0 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtr r0 gmt VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* power-down pull-down on the gm tail line
xng gmt enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VBGM replica chain, one finger of the Gm pair at 1/40 of its current on top of the PTAT drop across xrl
* xpx has no cascode because node x comes within 0.1 V of VDDA at ss_cold
xpx x vbk VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd x x m VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnp m m s VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrl s VSS VSS sky130_fd_pr__res_high_po_0p35 l=265

* follower, sunk by xnf, always on so that the clamped gates sit at VBGM in power-down
xns VDDA x VBGM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.6 pF holds VBGM against the clamp edges, which the 2 uA follower cannot answer fast enough
xcg1 VSS VBGM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcg2 VSS VBGM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcg3 VSS VBGM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCM divider, 7 units over 13 units, always on
xrv1 VDDA t1 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv2 t1 t2 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv3 t2 t3 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv4 t3 t4 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv5 t4 t5 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv6 t5 t6 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv7 t6 vdiv VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv8 vdiv u1 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv9 u1 u2 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv10 u2 u3 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv11 u3 u4 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv12 u4 u5 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv13 u5 u6 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv14 u6 u7 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv15 u7 u8 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv16 u8 u9 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv17 u9 u10 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv18 u10 u11 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv19 u11 u12 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrv20 u12 VSS VSS sky130_fd_pr__res_high_po_0p35 l=15

* VDDA ripple filter
* A 2.6 us pole keeps the 812.5 kHz ripple off VCM. The bypass shorts the series resistor while
* ENABLE is low, so VCM follows the divider within 0.2 us and is settled before any release.
xrf vdiv VCM VSS sky130_fd_pr__res_high_po_0p35 l=1000
xcf1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcf2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbpn vdiv enb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpp vdiv en VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
