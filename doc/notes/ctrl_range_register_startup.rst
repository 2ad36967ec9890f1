Range register delayed the start-up bias
========================================

The first range register loaded range_q from the output of the RANGE synchroniser while the clamp was high, which put a third flop between the pin and the capacitor banks and bias scaling. In the startup bench ENABLE rises just before the second BBI edge, so range_q reached the wide-range setting one tone period after ENABLE, and the bias and common-mode nodes settled in 2.46 tone periods at tt against the limit of 2 (1.87 before the change). range_q is now a second synchroniser stage beside the one that the sequence watches, loaded from the first stage only while the clamp stays closed across the edge, and the same run reads 1.87 tone periods again.
