mudtone bias bench: reference currents, VCM and VBGM from en rising
.include ../../build/kit.spice
.temp 27
.param vsup=1.8 tempc=27
.param ibias={10u*(tempc+273.15)/300.15}
.param ten=100n wide=1

.include ../../spice/bias.spice
.include ../../spice/coupler.spice

vdda vdda_s 0 {vsup}
rdda vdda_s VDDA 1
vbm VDDA vdda_bias 0
ven en_s 0 pulse(0 {vsup} {ten} 1n 1n 1 2)
venb enb_s 0 pulse({vsup} 0 {ten} 1n 1n 1 2)
ren en_s en 1k
renb enb_s enb 1k
vrng rng_s 0 {wide*vsup}
vrngb rngb_s 0 {(1-wide)*vsup}
rrng rng_s rng 1k
rrngb rngb_s rngb 1k

* PTAT reference into the pin
iib 0 IBIAS {ibias}
rib IBIAS 0 10meg
cib IBIAS 0 1p

xbias vdda_bias 0 IBIAS en enb rng rngb VCM VBGM ish_i ish_q isq_i isq_q gmt gmc bias

* receiving diodes
vmish_i ish_i dish_i 0
vmish_q ish_q dish_q 0
vmisq_i isq_i disq_i 0
vmisq_q isq_q disq_q 0
xdish_i dish_i dish_i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdish_q dish_q dish_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisq_i disq_i disq_i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisq_q disq_q disq_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both gm tails on the shared line
vmtail_i VDDA tail_i 0
vmtail_q VDDA tail_q 0
xmc_i tail_i gmc t0_i 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt_i t0_i gmt 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc_q tail_q gmc t0_q 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt_q t0_q gmt 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VCM load: mux wells and shaper references
cvcm VCM 0 1p

* VBGM load: both couplers clamped, shaper side at VCM, Gm gate capacitance
evcm vcm_buf 0 VCM 0 1
rsi vcm_buf si 10k
rsq vcm_buf sq 10k
vclamp clamp 0 {vsup}
vclampb clampb 0 0
xcpli VDDA 0 VBGM si si clamp clampb gip gin coupler
xcplq VDDA 0 VBGM sq sq clamp clampb gqp gqn coupler
cgip gip 0 0.2p
cgin gin 0 0.2p
cgqp gqp 0 0.2p
cgqn gqn 0 0.2p

.save v(VCM) v(VBGM) v(gqp) v(VDDA) i(vbm) i(vmish_i) i(vmish_q) i(vmisq_i) i(vmisq_q) i(vmtail_i) i(vmtail_q)

.control
let ten = 100n
let tend = 2.5u
let t9 = tend - 100n
foreach wide 1 0
  alterparam wide=$wide
  reset
  tran 0.5n 2.5u 0 2n
  echo
  echo wide = $wide
  echo currents in uA, voltages in V, settling to 1 % in ns from en
  meas tran vdda avg v(VDDA) from=$&t9 to=$&tend
  meas tran ibias_dd avg i(vbm) from=$&t9 to=$&tend
  let bias_power_mw = ibias_dd*vdda*1e3
  echo bias_power_mw = $&bias_power_mw
  foreach name ish_i ish_q isq_i isq_q tail_i tail_q
    let x = i(vm$name)
    meas tran final avg x from=$&t9 to=$&tend
    let err = abs(x/final - 1)
    meas tran tcross when err=0.01 cross=last
    let current_ua = final*1e6
    let settle_ns = (tcross - ten)*1e9
    echo $name = $&current_ua
    echo settle_$name = $&settle_ns
  end
  foreach node VCM VBGM gqp
    let x = v($node)
    meas tran final avg x from=$&t9 to=$&tend
    let err = abs(x/final - 1)
    meas tran tcross when err=0.01 cross=last
    let settle_ns = (tcross - ten)*1e9
    echo $node = $&final
    echo settle_$node = $&settle_ns
  end
end
.endc
.end
