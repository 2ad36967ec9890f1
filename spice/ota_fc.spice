.subckt ota_fc VDDA VSS inp inn in2p in2n outp outn senp senn VCM nbias pbias pcas ncas

* input pairs
* the same two pairs serve both integrators, which sets Q near sqrt(2)
xm1p fn inp tail1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm1n fp inn tail1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm2p fn in2p tail2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm2n fp in2n tail2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmt1 tail1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sources and cascodes
xmsp fp pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=14 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn fn pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=14 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp outp pcas fp VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcn outn pcas fn VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkp outp ncas sp VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkn outn ncas sn VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* One sixth of each sink is a fixed mirror and the rest is set by the common-mode loop, which
* must pull V2 through the clamped coupling capacitors within the hold after enable.
xmfp sp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn sn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp sp cmg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn sn cmg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate capacitors slow the common-mode loop, because the floating integrating caps carry no
* common-mode charge and V1 would have only its parasitics. They also add to the differential
* C, which the fixed capbank unit allows for.
xcgp VSS outp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=10.58 ps=10.58
xcgn VSS outn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=10.58 ps=10.58

* common-mode feedback
* The sense devices are weak on purpose, and their gates are ports so that a bench can open this loop.
xma1 cmd senp cma VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xma2 cmr VCM cma VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmb1 cmd senn cmb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmb2 cmr VCM cmb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmta cma nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb cmb nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd cmd cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr cmr cmr VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpm cmg cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc cmg cmg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
