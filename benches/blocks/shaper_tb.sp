shaper block testbench, wide range, transient
.include ../../build/kit.spice
.include ../../spice/ota_fc.spice
.include ../../spice/capbank.spice
.include ../../spice/shaper_path.spice
.include ../../spice/shaper.spice

.param vdd=1.8
.param vddd=1.8
.param fm=1.625e6
.param period={1/fm}
.param edge=1n
.options noinit

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {0.65*vdd}
iish_i vdda ish_i 2u
iish_q vdda ish_q 2u
iisq_i vdda isq_i 2u
iisq_q vdda isq_q 2u

* controls, wide range and running
vrun run 0 {vddd}
vrunb runb 0 0
vrng rng 0 {vddd}
vrngb rngb 0 0

* square waves, bbq a quarter period behind bbi
vbbi bbi 0 pulse(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
vbbib bbib 0 pulse({vddd} 0 0 {edge} {edge} {period/2-edge} {period})
vbbq bbq 0 pulse(0 {vddd} {period/4} {edge} {edge} {period/2-edge} {period})
vbbqb bbqb 0 pulse({vddd} 0 {period/4} {edge} {edge} {period/2-edge} {period})

xdut vdda 0 bbi bbib bbq bbqb run runb rng vcm ish_i ish_q isq_i isq_q vi2p vi2n vq2p vq2n shaper

* next-stage load per output
.subckt nextstage in
cwire in 0 0.3p
ccouple in gate 1p
cgate gate 0 0.15p
rgate gate 0 1g
.ends
xlip vi2p nextstage
xlin vi2n nextstage
xlqp vq2p nextstage
xlqn vq2n nextstage

.control
save vi2p vi2n vq2p vq2n xdut.vi1p xdut.vi1n i(vdda)
tran 1n 9.846u 0 1n
meas tran idd avg i(vdda) from=3.077u to=9.846u
let supply_ua = -1e6*idd
linearize vi2p vi2n vq2p vq2n xdut.vi1p xdut.vi1n

* last four tone periods
let fm = 1.625e6
let n = length(time)
let m = floor(4/fm/1n)
let t = time[n-m, n-1]
let vi = v(vi2p)[n-m, n-1] - v(vi2n)[n-m, n-1]
let vq = v(vq2p)[n-m, n-1] - v(vq2n)[n-m, n-1]
let v1 = v(xdut.vi1p)[n-m, n-1] - v(xdut.vi1n)[n-m, n-1]
let cmi = mean(v(vi2p)[n-m, n-1] + v(vi2n)[n-m, n-1])/2
let w = 2*pi*fm
let ic = 2*mean(vi*cos(w*t))
let is = 2*mean(vi*sin(w*t))
let qc = 2*mean(vq*cos(w*t))
let qs = 2*mean(vq*sin(w*t))
let i3c = 2*mean(vi*cos(3*w*t))
let i3s = 2*mean(vi*sin(3*w*t))
let v1c = 2*mean(v1*cos(w*t))
let v1s = 2*mean(v1*sin(w*t))
let ai = sqrt(ic*ic + is*is)
let aq = sqrt(qc*qc + qs*qs)
let a1 = sqrt(v1c*v1c + v1s*v1s)
let zi = ic + j(is)
let zq = qc + j(qs)
let v2_amp_mv = 1000*ai
let hd3_dbc = 20*log10(sqrt(i3c*i3c + i3s*i3s)/ai)
let iq_phase_err_deg = 180/pi*ph(zq/zi) - 90
let iq_gain_err_db = 20*log10(aq/ai)
let v1_amp_mv = 1000*a1
let v2_cm_v = cmi
echo "v2_amp_mv = $&v2_amp_mv"
echo "hd3_dbc = $&hd3_dbc"
echo "iq_phase_err_deg = $&iq_phase_err_deg"
echo "iq_gain_err_db = $&iq_gain_err_db"
echo "v1_amp_mv = $&v1_amp_mv"
echo "v2_cm_v = $&v2_cm_v"
echo "supply_ua = $&tran1.supply_ua"
.endc
.end
