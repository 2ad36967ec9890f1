Gm tail cascode out of saturation at ss_cold
=============================================

At ss_cold the tail cascode of the Gm stage had 10 mV of VDS margin while the input pair had 0.38 V spare. VBGM was set by a 0.43 V PTAT drop, which shrinks in the cold, and the follower that drives VBGM ran out of room under the 1.62 V supply, so raising the drop alone gained only 18 mV. The drop was raised to about 0.55 V at tt, the follower and its replica diode were made four times wider to lower their vgs, and the Gm reference resistor was shortened from 24 um to 20 um to move 40 mV from the tail to the cascode. The margins at ss_cold are now 0.33 V for the pair, 0.08 V for the cascode and 0.04 V for the tail.
