.subckt mudtone_tx VDDA VDDD VSS LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY

* The drawn cores expand after the schematic blocks, the RF core first and the shaper last, so that
* each extracted core leaves every other block's mismatch draw as it was.
xbaseband VDDA VDDD VSS BBI BBQ DATA RANGE ENABLE IBIAS READY bb_i bb_ib bb_q bb_qb run runb rng
+ vcm ish isq vbgm clamp clampb gmt gmc sel selb en mudtone_baseband
xrf VDDA VDDD VSS LO0 LO90 LO180 LO270 vi2p vi2n vq2p vq2n vbgm clamp clampb gmt gmc sel selb en
+ OUTP OUTN rf_core
xshaper VDDA VSS bb_i bb_ib bb_q bb_qb run runb rng vcm ish ish isq isq vi2p vi2n vq2p vq2n shaper

* estimated wire loads between the cores and the bias; the nets inside each core are extracted
cw_vi2p vi2p VSS 15f
cw_vi2n vi2n VSS 15f
cw_vq2p vq2p VSS 15f
cw_vq2n vq2n VSS 15f
cw_gmt gmt VSS 20f
cw_gmc gmc VSS 20f
cw_vcm vcm VSS 50f
cw_vbgm vbgm VSS 30f
.ends mudtone_tx
