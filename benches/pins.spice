* pin drivers and loads shared by the whole-circuit benches
.include supplies.spice

* tone, data, range and enable, 1 kohm and 1 ns (10 to 90%)
vbbi bbi_s 0 pulse(0 {vddd} {tfirst} 1.25n 1.25n {tbb/2 - 1.25n} {tbb})
vbbq bbq_s 0 pulse(0 {vddd} {tfirst + tbb/4} 1.25n 1.25n {tbb/2 - 1.25n} {tbb})
* data flips to the other symbol flip_periods tone periods after the first bbi edge
.param tflip={tfirst + flip_periods*tbb}
* Sel swaps 2.5 tone periods after data flips. The second record starts settle tone periods after the
* swap and the two-symbol decks stop at tend, a tenth of a period after that record ends.
* mudtone_meas.transmitter.SETTLE must hold the same value. Sixteen carrier periods is four times
* what the output took to settle after the swap at any corner.
.param settle=0.0625
.param tend={tflip + (2.5 + settle + 2.1)*tbb}
vdata data_s 0 pwl(0 {data*vddd} {tflip} {data*vddd} {tflip + 1.25n} {(1 - data)*vddd})
vrange range_s 0 {range*vddd}
* enable rises just before the second bbi edge, so the range synchroniser has seen one edge
venable enable_s 0 pwl(0 0 {tenable} 0 {tenable + 1.25n} {vddd})
rbbi bbi_s BBI 1k
rbbq bbq_s BBQ 1k
rdata data_s DATA 1k
rrange range_s RANGE 1k
renable enable_s ENABLE 1k

* loads
cready READY 0 1p
