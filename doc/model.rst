Behavioural model
=================

The behavioural model of mudtone is written in Verilog-A for OpenVAF, with no events. It is not built yet, and its rows (``model_agreement`` and the stretch row ``model_yield``) stand in the pending list.

Each path is a biquad with its own natural frequency, Q and gain, followed by a Gm with a cubic and a square term. The multiplexer is the sign of the Q path. The mixer is a smooth function of the four carrier phases, and the summer is a conductance with the output capacitance.

Parameters
----------

The per-path parameters are fitted at one corner to the Gm drain currents at fm, 3fm and 5fm of a baseband run with the carrier held static: the ``shaper_narrow`` testbench at the range in question, with the same netlist, corner and mismatch draw as the transistor run that the model is compared with. They are never taken from that whole-circuit run itself, because a model fitted to the run it is judged against tests only the mixer equation and cannot show loading of the paths by the running mixer. Any difference between the model and the whole-circuit run is then an error of the model, which ``model_agreement`` holds to 3 dB on the unwanted sideband.

The wide-range baseband run already exists for every mismatch sample: ``shaper_narrow`` at range 1 prints each draw's I/Q gain and phase error at the Gm drains (``gain_error_pct``, ``phase_error_deg``), and the rows ``iq_gain_sigma_wide`` and ``iq_phase_sigma_wide`` hold their spread.
