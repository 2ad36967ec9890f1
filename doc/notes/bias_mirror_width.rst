Bias mirror outputs off by up to 40 percent
============================================

The first bias netlist delivered 6.2 uA on igm and 2.09 uA on ish, against 10 uA and 2 uA. The mirror devices had different widths (a w=4 reference, w=1 to w=20 outputs, and a w=5 input diode feeding w=1 sinks), and the SKY130 narrow-width effect moves the threshold enough that current does not scale with width. Every mirror device in bias is now a unit of one width (w=1 for pfet_01v8, w=1 l=2 for the nfet_01v8 sinks) repeated with m, and the Gm tail and reference use the same w=6 finger. The outputs now sit 2.4 percent below nominal at tt, from the VDS difference between the input diode and its sinks.
