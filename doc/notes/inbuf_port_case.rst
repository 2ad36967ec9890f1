Buffered baseband port names
============================

The first inbuf netlist named its ports BBI and bbi, and BBQ and bbq, and its bench failed with a singular matrix at node bbi. ngspice ignores case, so each pin and its buffered copy became one node. The buffered outputs are named bbi_d, bbib_d, bbq_d and bbqb_d in the same port positions, and the nets at the top level need the same change.
