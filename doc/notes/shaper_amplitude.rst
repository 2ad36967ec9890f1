Shaper output amplitude off target
==================================

The first transient gave 33 mV peak differential at V2 against 50 mV, and after the gm change it rose to 60 mV. The square-wave current is a fixed fraction of isq, so the amplitude follows both the steer ratio and 1/gm of the feedback pair. The steer now mirrors 3 units from a 12-unit isq diode, which gives 47.6 mV wide and 57.8 mV narrow at tt. The narrow range stays high because its gm falls to 0.41 of the wide value rather than 0.5 while isq halves, and a gm ratio of 0.41 is what keeps f0/fm equal against the fixed part of C.
