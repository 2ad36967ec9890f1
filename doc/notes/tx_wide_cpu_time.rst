Whole-circuit transient over its CPU budget
===========================================

The first tx_wide run at tt took about 18 minutes of one core for 5.65 us, against a budget of 8 minutes. The step count is set by the carrier's 40 ps edges, at about 115 accepted points a carrier period, and two thirds of the time went into evaluating the device models at each Newton iteration. Changing the carrier sources to smooth edges without breakpoints gave no fewer points. The deck now uses the KLU solver and device bypass, which together took the run to about 14 minutes.
