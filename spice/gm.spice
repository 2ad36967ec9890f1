* gm
.subckt gm VDDA VSS gp gn gmt gmc dp dn

* input pair
* l=0.7 rather than 0.35 lowers the offset spread by 3 dB. Length adds less gate load for the
* area than width does, and the 4 pF coupler makes up the swing that the extra load takes.
xm1 dp gp sp VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 m=40 mult=40 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm2 dn gn sn VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.7 m=40 mult=40 ad=0.696 as=0.696 pd=5.38 ps=5.38

* split degeneration
xrp sp tail VSS sky130_fd_pr__res_high_po_5p73 l=4
xrn sn tail VSS sky130_fd_pr__res_high_po_5p73 l=4

* tail, eight times the shared two-unit reference in bias
xmc tail gmc t0 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt t0 gmt VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends gm
