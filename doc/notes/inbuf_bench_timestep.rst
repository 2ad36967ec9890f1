Input buffer bench time step
============================

With a 1 ns print step the inbuf bench showed 10 ps of skew between the bbi and bbq chains, which are identical. ngspice limits the internal step to the print step, and with 1 ns it placed the two chains' edges on different time points. The bench uses a 20 ps step over one tone period, which gives a skew under 0.1 ps, and a 50 ps step agrees with it within 3 ps on every delay.
