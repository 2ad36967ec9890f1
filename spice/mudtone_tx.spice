.subckt mudtone_tx VDDA VDDD VSS LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY

* The RF core expands before the baseband, and the shaper last inside the baseband, so that each
* extracted core leaves every other block's mismatch draw as it was.
xrf VDDA VDDD VSS LO0 LO90 LO180 LO270 vi2p vi2n vq2p vq2n vbgm clamp clampb gmt gmc sel selb en
+ OUTP OUTN rf_core
xbaseband VDDA VDDD VSS BBI BBQ DATA RANGE ENABLE IBIAS READY vi2p vi2n vq2p vq2n vbgm clamp clampb
+ gmt gmc sel selb en mudtone_baseband

* estimated wire loads between the two cores and the bias; the nets inside each core are extracted
cw_vi2p vi2p VSS 15f
cw_vi2n vi2n VSS 15f
cw_vq2p vq2p VSS 15f
cw_vq2n vq2n VSS 15f
cw_gmt gmt VSS 20f
cw_gmc gmc VSS 20f
cw_vbgm vbgm VSS 30f
.ends mudtone_tx
