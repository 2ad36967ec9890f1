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

* supplies and the bias block, with a diode standing for each gm reference input
vdda vdda 0 {vdd}
bibias 0 ibias i={10u*(temper + 273.15)/300.15}
ven en 0 {vddd}
venb enb 0 0
xbias vdda 0 ibias en enb rng rngb vcm vbgm ish_i ish_q isq_i isq_q igm_i igm_q bias
xgmref_i igm_i igm_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmref_q igm_q igm_q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, shaper held
vrun run 0 0
vrunb runb 0 {vddd}
vrng rng 0 {vddd*range}
vrngb rngb 0 {vddd*(1-range)}
vbbi bbi 0 0
vbbib bbib 0 {vddd}
vbbq bbq 0 0
vbbqb bbqb 0 {vddd}

* next-stage estimate (wire, coupling cap into the gm gate)
.subckt nextstage in
cwire in 0 0.3p
ccouple in gate 1p
cgate gate 0 0.15p
rgate gate 0 1g
.ends

* closed loops, driven by a differential current into v1
xdut vdda 0 bbi bbib bbq bbqb run runb rng vcm ish_i ish_q isq_i isq_q vi2p vi2n vq2p vq2n shaper
xlip vi2p nextstage
xlin vi2n nextstage
xlqp vq2p nextstage
xlqn vq2n nextstage
iinj_i xdut.vi1n xdut.vi1p dc 0 ac 0
iinj_q xdut.vq1n xdut.vq1p dc 0 ac 0

* One path rebuilt from the shaper's own cells and bias nets, with the biquad feedback (fb) and
* both sense inputs (s1, s2) brought out so that one loop at a time can be opened below.
.subckt openpath VDDA VCM rng nbias pbias pcas ncas fbp fbn v1p v1n s1p s1n v2p v2n s2p s2n
xota1 VDDA 0 fbn fbp v1n v1p v1p v1n s1p s1n VCM nbias pbias pcas ncas ota_fc
xcap1 v1p v1n rng VDDA capbank
xldap v1p v1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xldan v1n v1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xota2 VDDA 0 v1p v1n v1p v1n v2p v2n s2p s2n VCM nbias pbias pcas ncas ota_fc
xcap2 v2p v2n rng VDDA capbank
xlp v2p nextstage
xln v2n nextstage
.ends

* Every loop is opened with a 1 TH inductor and driven through 1 F, so the DC point stays closed.
xbqi vdda vcm rng ish_i xdut.ipbias xdut.ipcas xdut.incas bqi_ip bqi_in bqi_v1p bqi_v1n bqi_v1p bqi_v1n
+ bqi_rp bqi_rn bqi_rp bqi_rn openpath
xbqq vdda vcm rng ish_q xdut.qpbias xdut.qpcas xdut.qncas bqq_ip bqq_in bqq_v1p bqq_v1n bqq_v1p bqq_v1n
+ bqq_rp bqq_rn bqq_rp bqq_rn openpath
xc1i vdda vcm rng ish_i xdut.ipbias xdut.ipcas xdut.incas c1i_v2p c1i_v2n c1i_rp c1i_rn c1i_ip c1i_in
+ c1i_v2p c1i_v2n c1i_v2p c1i_v2n openpath
xc1q vdda vcm rng ish_q xdut.qpbias xdut.qpcas xdut.qncas c1q_v2p c1q_v2n c1q_rp c1q_rn c1q_ip c1q_in
+ c1q_v2p c1q_v2n c1q_v2p c1q_v2n openpath
xc2i vdda vcm rng ish_i xdut.ipbias xdut.ipcas xdut.incas c2i_rp c2i_rn c2i_v1p c2i_v1n c2i_v1p c2i_v1n
+ c2i_rp c2i_rn c2i_ip c2i_in openpath
xc2q vdda vcm rng ish_q xdut.qpbias xdut.qpcas xdut.qncas c2q_rp c2q_rn c2q_v1p c2q_v1n c2q_v1p c2q_v1n
+ c2q_rp c2q_rn c2q_ip c2q_in openpath

* loop breaks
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
  if f0 > 0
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
  if fc > 0
    let phc = -1000
    meas ac phc find gain_ph at=fc
    if phc > -1000
      let pm = 180 + phc
    end
  end
  echo "biquad_pm_deg = $&pm"
  echo "$loop crossover_hz = $&fc"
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
  if fc > 0
    let phc = -1000
    meas ac phc find gain_ph at=fc
    if phc > -1000
      let pm = 180 + phc
    end
  end
  echo "cmfb_pm_deg = $&pm"
  echo "$loop crossover_hz = $&fc"
  destroy
  alter @vt_{$loop}_p[acmag] = 0
  alter @vt_{$loop}_n[acmag] = 0
end
.endc
.end
