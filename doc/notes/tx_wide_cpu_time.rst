Whole-circuit transient over its CPU budget
===========================================

The first tx_wide run at tt took about 18 minutes of one core for 5.65 us, against a budget of 8 minutes. The step count is set by the carrier's 40 ps edges, at about 115 accepted points a carrier period, and two thirds of the time goes into evaluating the device models at each Newton iteration of the roughly 360 transistors. Carrier sources with smooth edges and no breakpoints gave no fewer points. The KLU solver halved the time of the matrix work and is used in the deck. Device bypass saved another 20% but lifted the numerical floor of the image bin to about -47 dBc (70.6 dBc without it on the same netlist), and reltol 2e-3 with bypass lifted it to -37 dBc, so neither is used.
