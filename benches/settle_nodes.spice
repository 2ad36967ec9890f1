* start-up run and its judging, shared by the start-up decks
* Included inside a .control block after the deck's own saves. It needs tenable, tbb and vdigital
* as vectors and leaves tready, missing and worst (the latest settling time, in tone periods).
save ENABLE READY OUTP OUTN xdut.vcm xdut.vbgm xdut.ish xdut.isq
+ xdut.gmt xdut.gmc
+ xdut.xshaper.xpath_i_pbias xdut.xshaper.xpath_q_pbias
+ xdut.xshaper.xpath_i_pcas xdut.xshaper.xpath_q_pcas
+ xdut.xshaper.xpath_i_ncas xdut.xshaper.xpath_q_ncas
+ xdut.xshaper.vi1p xdut.xshaper.vi1n xdut.xshaper.vq1p xdut.xshaper.vq1n
+ xdut.vi2p xdut.vi2n xdut.vq2p xdut.vq2n
+ xdut.xrf.gip xdut.xrf.gin xdut.xrf.gqp xdut.xrf.gqn

* enable sits just before a bbi rising edge, so ready rises six tone periods after it
let tstop = tenable + 6.5*tbb
let tstep = tbb/2000
tran $&tstep $&tstop

let half = vdigital/2
let ready_v = v(READY)
let tready = -1
let missing = 0
meas tran tready when ready_v=$&half rise=1 td=$&tenable
if tready le tenable
  echo "READY never rose"
  let tready = tstop
  let missing = 1
end
let ready_periods = (tready - tenable)/tbb
echo "READY at $&ready_periods periods after enable"

let vcm = v(xdut.vcm)
let vbgm = v(xdut.vbgm)
let ish = v(xdut.ish)
let isq = v(xdut.isq)
let gm_tail = v(xdut.gmt)
let gm_cascode = v(xdut.gmc)
let pbias_i = v(xdut.xshaper.xpath_i_pbias)
let pbias_q = v(xdut.xshaper.xpath_q_pbias)
let pcas_i = v(xdut.xshaper.xpath_i_pcas)
let pcas_q = v(xdut.xshaper.xpath_q_pcas)
let ncas_i = v(xdut.xshaper.xpath_i_ncas)
let ncas_q = v(xdut.xshaper.xpath_q_ncas)
let cm_vi1 = (v(xdut.xshaper.vi1p) + v(xdut.xshaper.vi1n))/2
let cm_vq1 = (v(xdut.xshaper.vq1p) + v(xdut.xshaper.vq1n))/2
let cm_vi2 = (v(xdut.vi2p) + v(xdut.vi2n))/2
let cm_vq2 = (v(xdut.vq2p) + v(xdut.vq2n))/2
let cm_gi = (v(xdut.xrf.gip) + v(xdut.xrf.gin))/2
let cm_gq = (v(xdut.xrf.gqp) + v(xdut.xrf.gqn))/2
let cm_out = (v(OUTP) + v(OUTN))/2

* each node against its own value at READY
let inside = time le tready
let worst = 0
foreach wave vcm vbgm ish isq gm_tail gm_cascode pbias_i pbias_q pcas_i pcas_q ncas_i ncas_q cm_vi1 cm_vq1 cm_vi2 cm_vq2 cm_gi cm_gq
  let trace = $wave
  meas tran at_ready find trace at=$&tready
  meas tran at_enable find trace at=$&tenable
  let band = 0.01*abs(at_ready)
  let outside = inside*(abs(trace - at_ready) gt band)
  let leaving = vecmax(outside*time)
  let leaving = leaving gt tenable ? leaving : tenable
  let periods = (leaving - tenable)/tbb
  echo "$wave from $&at_enable V to $&at_ready V at READY, settled $&periods periods after enable"
  let worst = periods gt worst ? periods : worst
end
* output common mode over a tone period
* With the carrier held, OUTP and OUTN carry the baseband tone itself, and the summer diodes put a
* term at twice the tone on their common mode (15 mV at ff_hot in the narrow range). Its value at
* READY is one point of that term, so the common mode is judged by its mean over the tone period
* ending at each point, placed at the middle of that period.
let from = tready - tbb
meas tran at_ready avg cm_out from=$&from to=$&tready
meas tran at_enable find cm_out at=$&tenable
let band = 0.01*abs(at_ready)
let leaving = tenable
let window_end = tenable + tbb
while window_end le tready
  let from = window_end - tbb
  meas tran window_mean avg cm_out from=$&from to=$&window_end
  if abs(window_mean - at_ready) gt band
    let leaving = window_end - tbb/2
  end
  let window_end = window_end + tbb/50
end
let periods = (leaving - tenable)/tbb
echo "cm_out (tone-period mean) from $&at_enable V to $&at_ready V at READY, settled $&periods periods after enable"
let worst = periods gt worst ? periods : worst

let worst = missing gt 0 ? 1e3 : worst
echo "settle_periods = $&worst"
