.subckt mudtone_tx VDDA VDDD VSS LO0 LO90 LO180 LO270 BBI BBQ DATA RANGE ENABLE IBIAS OUTP OUTN READY

xmixer LO0 LO90 LO180 LO270 dip din dqp dqn OUTP OUTN dump mixer
xsummer VDDA OUTP OUTN dump en summer

* The baseband expands last, with the shaper last inside it, so that an extracted shaper leaves
* every other block's mismatch draw as it was.
xbaseband VDDA VDDD VSS BBI BBQ DATA RANGE ENABLE IBIAS READY dip din dqp dqn en mudtone_baseband

* estimated wire loads
cw_dip dip VSS 20f
cw_din din VSS 20f
cw_dqp dqp VSS 20f
cw_dqn dqn VSS 20f
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
cw_dump dump VSS 30f
cw_lo0 LO0 VSS 40f
cw_lo90 LO90 VSS 40f
cw_lo180 LO180 VSS 40f
cw_lo270 LO270 VSS 40f
.ends mudtone_tx
