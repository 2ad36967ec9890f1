Gm drain currents unequal after the clamp opens
================================================

In the first chain bench run the two Gm drains carried 48 uA and 55 uA. The test sine ran during the clamp interval, so the coupling capacitors stored the instantaneous differential input (about 20 mV) when the clamp opened, and the pseudo-resistors hold that offset with a time constant near 0.2 s. The bench now starts the sine at the clamp release, as the shaper does when run rises with the clamp falling, and the drains match to 1 nA. The coupler therefore depends on the shaper being quiet while the clamp is closed.
