mudtone pair offset: one Gm input pair written with m=40 alone and with mult=40 beside it
.param vdd=1.8 vddd=1.8

* each side of a pair is a diode carrying 20 uA, so the gate difference is the pair's offset
vdd vdd 0 {vdd}
ia1 vdd ga1 20u
ia2 vdd ga2 20u
ib1 vdd gb1 20u
ib2 vdd gb2 20u

* m alone: one finger's draw shared by all forty
xa1 ga1 ga1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 m=40 ad=0.696 as=0.696 pd=5.38 ps=5.38
xa2 ga2 ga2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 m=40 ad=0.696 as=0.696 pd=5.38 ps=5.38

* with mult, as in the Gm stage
xb1 gb1 gb1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 m=40 mult=40 ad=0.696 as=0.696 pd=5.38 ps=5.38
xb2 gb2 gb2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 m=40 mult=40 ad=0.696 as=0.696 pd=5.38 ps=5.38

.control
op
let offset_m_mv = 1000*(v(ga1) - v(ga2))
let offset_mult_mv = 1000*(v(gb1) - v(gb2))
print offset_m_mv offset_mult_mv
.endc
.end
