Behavioural model
=================

The behavioural model of mudtone (``model/mudtone.va``) is written in Verilog-A for OpenVAF and holds no events, so it runs in ngspice beside the pin drivers of the transistor benches. ``make model`` compiles it to ``build/model/mudtone.osdi``, which a deck loads with ``pre_osdi``.

Each path turns its square-wave input into a sine with a low-pass biquad on two internal nodes and a single pole for the coupler and the Gm input. The multiplexer sets the sign of the Q path from ``SEL``. Each Gm stage is a transconductance with a cubic term in its difference current and a square term in its common-mode current. The mixer splits each of the four drain currents over its four switches by their conductance, which is a smooth function of the carrier phase on each switch gate, and the summer is a conductance from VDDA to each output with the output capacitance beside it. The 0.5 pF load per side stays in the testbench.

Equations
---------

With the input :math:`u = \tanh((V_{BB} - V_{th,in})/V_{edge,in})` of each path, the biquad is

.. math::

   \frac{dV_1}{dt} = \omega_0 \left(s\,u - V_2 - \frac{V_1}{Q}\right), \qquad
   \frac{dV_2}{dt} = \omega_0 V_1, \qquad
   \tau \frac{dV_g}{dt} = V_2 - V_g

and the Gm stage gives :math:`i_d = g_m (v + a_3 v^3) + I_{os}` and :math:`i_{cm} = I_D + g_m a_2 v^2`, with :math:`v = V_g` for I and :math:`v = \pm V_g` for Q. A drain current reaches the output through switch k in the share :math:`g_k/\sum g`, where :math:`g_k = \ln(1 + e^{(V_{LO,k} - V_{th,LO})/V_{edge,LO}})`. The crossed multiplexer state has its own gain and its own pole time constant on the Q path.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
     - Meaning
   * - ``f0_i``, ``f0_q``
     - Hz
     - 1.625e6
     - natural frequency of each biquad
   * - ``q_i``, ``q_q``
     -
     - 1.5
     - quality factor of each biquad
   * - ``step_i``, ``step_q``
     - V
     - 25e-3
     - biquad drive for a full input swing, held fixed in the fit
   * - ``tau_i``, ``tau_q``
     - s
     - 0
     - pole of the coupler and the Gm input
   * - ``gm_i``, ``gm_q``
     - S
     - 1e-3
     - transconductance to the difference current
   * - ``cubic_i``, ``cubic_q``
     - 1/V\ :sup:`2`
     - 0
     - cubic term of the difference current
   * - ``square_i``, ``square_q``
     - 1/V
     - 0
     - square term of the common-mode current
   * - ``offset_i``, ``offset_q``
     - A
     - 0
     - offset of the difference current
   * - ``drain_current``
     - A
     - 80e-6
     - quiescent current of each drain
   * - ``crossed_gain``
     -
     - 0
     - Q gain of the crossed multiplexer state over the straight one, less one
   * - ``crossed_delay``
     - s
     - 0
     - change of the Q pole time constant in the crossed state
   * - ``input_threshold``, ``input_edge``
     - V
     - 0.9, 0.05
     - BBI and BBQ threshold and edge width
   * - ``sel_threshold``, ``sel_edge``
     - V
     - 0.9, 0.05
     - SEL threshold and edge width
   * - ``lo_threshold``, ``lo_edge``
     - V
     - 0.9, 0.2
     - switch conductance against carrier phase voltage
   * - ``lo_capacitance``
     - F
     - 0
     - input capacitance of each carrier pin
   * - ``load_conductance``
     - S
     - 0.5e-3
     - summer conductance on each output
   * - ``load_threshold``
     - V
     - 0.55
     - drop across the summer at zero current
   * - ``output_capacitance``
     - F
     - 0.1e-12
     - capacitance of each output besides the testbench load

Fit
---

The per-path parameters are fitted to a baseband run with the carrier held static (``benches/model/baseband_fit.sp``), never to the whole-circuit run that the model is compared with. That deck is ``shaper_narrow`` at range 1 with the same expansion order, so a mismatch sample draws the same devices as the same sample of ``tx_wide``. DATA flips as in ``tx_wide``, so the run records two tone periods with the multiplexer straight and two with it crossed. It also saves the summer outputs.

For each path, the complex drain current at fm, 3fm and 5fm of the straight record, referred to the path's own input edge, is matched by least squares over f0, Q, the pole, gm and the cubic term. The fundamental carries a hundred times the weight of each harmonic, each relative to its own size, so the fundamental is met to about 1e-6 and the harmonics to a few percent. The square term comes from the common-mode current at 2fm, the offset from the difference current's mean, and the summer conductance and threshold from the I output's tone and mean against its drain current.

The crossed state has its own PMOS switches, so it is not assumed equal to the straight one. Its Q/I ratio against the straight state's gives ``crossed_gain`` and ``crossed_delay``. Q is compared with I of its own record, because both paths move together by about 0.1 degrees between the two records, which changes no sideband. In the first draw at tt the crossed state was 0.25% higher in gain than the straight state, which moved the baseband image rejection from 39.6 dB (straight) to 39.1 dB (crossed). No second baseband run is needed for it, because the one run holds both states.

The wide range is the only one that ``model_agreement`` fits. The narrow range is fitted the same way from ``baseband_fit.sp`` at range 0 by the data record.
