mudtone shaper loop stability and natural frequency
.include ../spice/bias.spice
.include ../spice/ota_fc.spice
.include ../spice/capbank.spice
.include ../spice/shaper_path.spice
.include ../spice/shaper.spice

.param range=1
.param vdd=1.8
.param vddd=1.8
.csparam rangesel={range}

* supplies and controls, shaper held
vdda vdda 0 {vdd}
ven en 0 {vddd}
venb enb 0 0
vrun run 0 0
vrunb runb 0 {vddd}
vrng rng 0 {vddd*range}
vrngb rngb 0 {vddd*(1-range)}
vbbi bbi 0 0
vbbib bbib 0 {vddd}
vbbq bbq 0 0
vbbqb bbqb 0 {vddd}

* bias block, its gm tail line unloaded
.subckt biasset vdda en enb rng rngb vcm ish_i ish_q isq_i isq_q
bibias 0 ibias i={10u*(temper + 273.15)/300.15}
xbias vdda 0 ibias en enb rng rngb vcm vbgm ish_i ish_q isq_i isq_q gmt gmc bias
.ends

* next-stage estimate from the extracted RF core (make rf-caps and the merged netlist): the input
* net's own 0.09 pF to ground, the 4 pF coupler with 0.22 pF of wiring beside it, and the Gm pair's
* 0.36 pF of gate with 0.21 pF of gate wiring to ground and to the pair's drain and source
.subckt nextstage in
cwire in 0 0.09p
ccouple in gate 4.22p
cgate gate 0 0.57p
rgate gate 0 1g
.ends

* closed shaper, driven by a differential current into v1
xbias vdda en enb rng rngb vcm ish_i ish_q isq_i isq_q biasset
xdut vdda 0 bbi bbib bbq bbqb run runb rng vcm ish_i ish_q isq_i isq_q vi2p vi2n vq2p vq2n shaper
xlip vi2p nextstage
xlin vi2n nextstage
xlqp vq2p nextstage
xlqn vq2n nextstage
iinj_i xdut.vi1n xdut.vi1p dc 0 ac 0
iinj_q xdut.vq1n xdut.vq1p dc 0 ac 0

* Every copy of the path holds diodes on ish and isq, so each I and Q pair of copies takes its own
* bias block to keep the currents of the real shaper.
xbias_bq vdda en enb rng rngb vcm_bq ish_i_bq ish_q_bq isq_i_bq isq_q_bq biasset
xbias_c1 vdda en enb rng rngb vcm_c1 ish_i_c1 ish_q_c1 isq_i_c1 isq_q_c1 biasset
xbias_c2 vdda en enb rng rngb vcm_c2 ish_i_c2 ish_q_c2 isq_i_c2 isq_q_c2 biasset

* biquad loop opened at the feedback pair of the first ota
xbqi vdda 0 bbi bbib run runb rng vcm_bq ish_i_bq isq_i_bq bqi_v1p bqi_v1n bqi_rp bqi_rn
+ bqi_ip bqi_in bqi_v1p bqi_v1n bqi_rp bqi_rn shaper_path
xbqq vdda 0 bbq bbqb run runb rng vcm_bq ish_q_bq isq_q_bq bqq_v1p bqq_v1n bqq_rp bqq_rn
+ bqq_ip bqq_in bqq_v1p bqq_v1n bqq_rp bqq_rn shaper_path

* common-mode loop of the first ota opened at its sense inputs
xc1i vdda 0 bbi bbib run runb rng vcm_c1 ish_i_c1 isq_i_c1 c1i_rp c1i_rn c1i_v2p c1i_v2n
+ c1i_v2p c1i_v2n c1i_ip c1i_in c1i_v2p c1i_v2n shaper_path
xc1q vdda 0 bbq bbqb run runb rng vcm_c1 ish_q_c1 isq_q_c1 c1q_rp c1q_rn c1q_v2p c1q_v2n
+ c1q_v2p c1q_v2n c1q_ip c1q_in c1q_v2p c1q_v2n shaper_path

* common-mode loop of the second ota opened at its sense inputs
xc2i vdda 0 bbi bbib run runb rng vcm_c2 ish_i_c2 isq_i_c2 c2i_v1p c2i_v1n c2i_rp c2i_rn
+ c2i_rp c2i_rn c2i_v1p c2i_v1n c2i_ip c2i_in shaper_path
xc2q vdda 0 bbq bbqb run runb rng vcm_c2 ish_q_c2 isq_q_c2 c2q_v1p c2q_v1n c2q_rp c2q_rn
+ c2q_rp c2q_rn c2q_v1p c2q_v1n c2q_ip c2q_in shaper_path

* v2 loads of the copies
xlbqip bqi_rp nextstage
xlbqin bqi_rn nextstage
xlbqqp bqq_rp nextstage
xlbqqn bqq_rn nextstage
xlc1ip c1i_v2p nextstage
xlc1in c1i_v2n nextstage
xlc1qp c1q_v2p nextstage
xlc1qn c1q_v2n nextstage
xlc2ip c2i_rp nextstage
xlc2in c2i_rn nextstage
xlc2qp c2q_rp nextstage
xlc2qn c2q_rn nextstage

* Every loop is opened with a 1 TH inductor and driven through 1 F, so the DC point stays closed.
.subckt loopbreak rp rn ip in tp tn
lbp rp ip 1t
lbn rn in 1t
cbp ip tp 1
cbn in tn 1
.ends
xbrk_bqi bqi_rp bqi_rn bqi_ip bqi_in bqi_tp bqi_tn loopbreak
xbrk_bqq bqq_rp bqq_rn bqq_ip bqq_in bqq_tp bqq_tn loopbreak
xbrk_c1i c1i_rp c1i_rn c1i_ip c1i_in c1i_tp c1i_tn loopbreak
xbrk_c1q c1q_rp c1q_rn c1q_ip c1q_in c1q_tp c1q_tn loopbreak
xbrk_c2i c2i_rp c2i_rn c2i_ip c2i_in c2i_tp c2i_tn loopbreak
xbrk_c2q c2q_rp c2q_rn c2q_ip c2q_in c2q_tp c2q_tn loopbreak

* test sources, differential for the biquads and common mode for the feedback loops
vt_bqi_p bqi_tp 0 dc 0 ac 0
vt_bqi_n bqi_tn 0 dc 0 ac 0
vt_bqq_p bqq_tp 0 dc 0 ac 0
vt_bqq_n bqq_tn 0 dc 0 ac 0
vt_c1i_p c1i_tp 0 dc 0 ac 0
vt_c1i_n c1i_tn 0 dc 0 ac 0
vt_c1q_p c1q_tp 0 dc 0 ac 0
vt_c1q_n c1q_tn 0 dc 0 ac 0
vt_c2i_p c2i_tp 0 dc 0 ac 0
vt_c2i_n c2i_tn 0 dc 0 ac 0
vt_c2q_p c2q_tp 0 dc 0 ac 0
vt_c2q_n c2q_tn 0 dc 0 ac 0

.control
set num_threads=1
save vi2p vi2n vq2p vq2n
+ bqi_rp bqi_rn bqi_ip bqi_in bqq_rp bqq_rn bqq_ip bqq_in c1i_rp c1i_rn c1i_ip c1i_in
+ c1q_rp c1q_rn c1q_ip c1q_in c2i_rp c2i_rn c2i_ip c2i_in c2q_rp c2q_rn c2q_ip c2q_in
let fm = 81.25e3 + 1.54375e6*rangesel

* natural frequency of each closed biquad
foreach path i q
  alter @iinj_{$path}[acmag] = 1
  ac dec 50 1e3 1e8
  let h = v(v{$path}2p) - v(v{$path}2n)
  let hph = 180/pi*cph(h)
  let f0 = -1
  meas ac f0 when hph=-90
  if f0 gt 0
    let ratio = f0/fm
  else
    let ratio = -1
  end
  echo "f0_over_fm = $&ratio"
  destroy
  alter @iinj_{$path}[acmag] = 0
end

* opened biquad loops
foreach loop bqi bqq
  alter @vt_{$loop}_p[acmag] = 1
  alter @vt_{$loop}_n[acmag] = -1
  ac dec 50 1e3 1e9
  let back = v({$loop}_rp) - v({$loop}_rn)
  let forth = v({$loop}_ip) - v({$loop}_in)
  let gain = -back/forth
  let gain_db = db(gain)
  let gain_ph = 180/pi*cph(gain)
  let fc = -1
  meas ac fc when gain_db=0 fall=last
  let pm = -999
  if fc gt 0
    let phc = -1000
    meas ac phc find gain_ph at=fc
    if phc gt -1000
      let pm = 180 + phc
    end
  end
  echo "$loop crossover $&fc Hz, margin $&pm deg"
  set pm_{$loop} = "$&pm"
  destroy
  alter @vt_{$loop}_p[acmag] = 0
  alter @vt_{$loop}_n[acmag] = 0
end

* opened common-mode loops
foreach loop c1i c1q c2i c2q
  alter @vt_{$loop}_p[acmag] = 1
  alter @vt_{$loop}_n[acmag] = 1
  ac dec 50 1e3 1e9
  let back = v({$loop}_rp) + v({$loop}_rn)
  let forth = v({$loop}_ip) + v({$loop}_in)
  let gain = -back/forth
  let gain_db = db(gain)
  let gain_ph = 180/pi*cph(gain)
  let fc = -1
  meas ac fc when gain_db=0 fall=last
  let pm = -999
  if fc gt 0
    let phc = -1000
    meas ac phc find gain_ph at=fc
    if phc gt -1000
      let pm = 180 + phc
    end
  end
  echo "$loop crossover $&fc Hz, margin $&pm deg"
  set pm_{$loop} = "$&pm"
  destroy
  alter @vt_{$loop}_p[acmag] = 0
  alter @vt_{$loop}_n[acmag] = 0
end

* worst of each kind
let worst_bq = $pm_bqi
if $pm_bqq lt worst_bq
  let worst_bq = $pm_bqq
end
let worst_cm = $pm_c1i
if $pm_c1q lt worst_cm
  let worst_cm = $pm_c1q
end
if $pm_c2i lt worst_cm
  let worst_cm = $pm_c2i
end
if $pm_c2q lt worst_cm
  let worst_cm = $pm_c2q
end
echo "biquad_pm_deg = $&worst_bq"
echo "cmfb_pm_deg = $&worst_cm"
.endc
.end
