Biquad Q above 1.5 in the wide range
====================================

With a 0.2 pF load replica on V1, the wide range gave Q = 1.51 while the narrow range gave 1.42. Q follows the square root of C1/C2, and V1 carries three input gates on each side besides the replica, so C1 came out larger than C2 in the wide range, where the fixed capacitance weighs most. The replica halves were reduced from 7 um to 5 um square, which gives Q = 1.42 wide and 1.41 narrow.
