Common-mode margin lost when the cascode current was raised
===========================================================

Raising the cascode branch current from 0.8 uA to 2.4 uA doubled the controlled part of the sink, and the common-mode margin on V1 fell to 22 deg. Weaker sense devices (w=0.42 l=8) and a doubled mirror into the cmg diode brought it back only to 27 and 34 deg. An nfet_01v8 gate capacitor (w=4 l=4, about 0.13 pF) from each output to VSS lowered the crossover to 4.8 MHz, which gives 69 to 76 deg at every corner and range. The gate capacitors load both integrators alike, so Q is unchanged and f0 was recentred with the MIM units.
