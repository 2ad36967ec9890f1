* rf_core: the drawn RF core, both paths' coupler, Gm stage and sign-swap multiplexer, the mixer and
* the summer. Its layout is layout/rf_core.py; every bench runs it extracted.
.subckt rf_core VDDA VDDD VSS LO0 LO90 LO180 LO270 vi2p vi2n vq2p vq2n VBGM clamp clampb gmt gmc sel selb
+ en OUTP OUTN

* coupling and Gm stages
xcoupler_i VDDA VSS VBGM vi2p vi2n clamp clampb gip gin coupler
xcoupler_q VDDA VSS VBGM vq2p vq2n clamp clampb gqp gqn coupler
xgm_i VDDA VSS gip gin gmt gmc mip min gm
xgm_q VDDA VSS gqp gqn gmt gmc mqp mqn gm

* sign swap on the drain currents, with a fixed copy on I for equal drain loads
xmux_i VSS mip min VSS VDDD dip din mux
xmux_q VSS mqp mqn sel selb dqp dqn mux

* passive mixer, its p-well on dump, and the summer
xmixer LO0 LO90 LO180 LO270 dip din dqp dqn OUTP OUTN dump mixer
xsummer VDDA OUTP OUTN dump en summer
.ends rf_core
