Mixer switch width
==================

With w=8 the on switch dropped 56 mV at ss_cold and 86 mV at tt for about 100 uA, against 50 mV in the headroom budget. At l=0.5 and 0.3 V of overdrive the on-resistance is about 7 kohm for a 1 um wide switch. The width was raised to 10, which gives 46 mV at ss_cold and 72 mV at tt, and the LO edge at the pin is then 61 ps (10 to 90%) for a 40 ps source edge through 200 ohm.
