Nominal carrier from the clamp release
======================================

With no mismatch, tx_wide read a carrier of -30.1 dBc at tt, -26.0 dBc at ss_cold and -33.7 dBc at ff_hot, the same in both symbols. The carrier does not need the running LO. Each path's DC in the differential Gm drain current, taken against its tone over the last two tone periods of shaper_narrow (wide range, carrier static), predicts it: the output carrier over the wanted tone is the root sum of squares of the two paths' ratios, because the mixer puts I's DC on the cosine of the carrier and Q's on the sine. On the netlist of commit 7984e0c:

.. list-table::
   :header-rows: 1

   * - Corner
     - I DC / tone (%)
     - Q DC / tone (%)
     - Estimate (dBc)
     - tx_wide (dBc)
   * - tt
     - 1.64
     - 2.76
     - -29.9
     - -30.1
   * - ss_cold
     - 3.56
     - 3.52
     - -26.0
     - -26.0
   * - ff_hot
     - 0.95
     - 1.75
     - -34.0
     - -33.7

The DC is already at the Gm gates, while V2 itself has none. The coupler stores V2 at the instant the clamp opens, and the shaper's differential output is still ringing then. It leaves power-down with about -29 mV (ss_cold) or -11 mV (tt) of differential charge, and as the bias comes up that charge rings through the whole clamp interval at roughly the biquad's own frequency (from -42 mV to +11 mV between 2.3 and 3.0 tone periods after the first BBI edge at ss_cold). At ss_cold the clamp switches (VSG near VBGM, about their threshold) take about 36 ns to follow, so the gates also lag V2 by several mV during the ring. Whatever V2 holds at the release stays on the gates for the pseudo-resistors' time constant, which is seconds, and the Gm stage turns it into carrier. ss_cold starts slowest and ff_hot fastest, which gives the order of the corners.

On commit d0c66fc (swap after the Gm stages) the same estimate reads -27.3 dBc at tt, -21.9 dBc at ss_cold and -36.7 dBc at ff_hot, with 1.0 and 1.4 mV of DC on the I and Q gates at tt against a 38.9 mV gate swing. On commit f3090a1 tx_wide read -27.8 dBc at tt, -20.3 dBc at ss_cold and -33.5 dBc at ff_hot, both symbols within 0.1 dB of each other, against estimates of -27.6 and -20.1 dBc at tt and ss_cold. The phase of the ring at the release moves with any change of the start-up, such as the load on the bias mirror gate, which is why ss_cold moved from -26.0 dBc. A scratch copy of the same commit with the clamp held one tone period longer (ctrl's clamp count 3, not committed) read -37.6 dBc at tt and -29.6 dBc at ss_cold, which confirms the cause.

The coupler cannot remove this term, because it must store the shaper's own offset at the release. The fix belongs to the power-down state and the sequencing: the integrators' differential state must be defined (zero) with ENABLE low and settled before the clamp opens, for example by shorting each integrator's outputs while clamp is high and releasing that short a tone period before the coupler's clamp opens. A longer clamp also works but costs a tone period of start-up, and the startup row has none to spare.

With the defined power-down state (commit e6623b2) the shaper's nodes are held near their running levels while
ENABLE is low, the steer draws the same common-mode current from both V1 nodes before and after the release, and
the clamp is closed whenever ENABLE is low. The ring is gone. tx_wide reads a nominal carrier of -31.9, -33.1 and -34.7 dBc at tt, ss_cold and ff_hot, within
0.1 dB between the symbols. What remains at tt is about -0.7 mV of DC on the Gm gates of both paths, the same in
the nominal run and in all eight mismatch draws (-0.5 to -0.9 mV, shaper_narrow at range 1). It is the running mean
of V2 less its value at the release, which sits 0.7 to 1.3 mV above that mean in every draw, so the mean of V2
still steps by a systematic amount when run rises. Which device sets that step was not examined.
