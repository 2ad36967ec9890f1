Behavioural model
=================

The behavioural model of mudtone (``model/mudtone.va``) is written in Verilog-A for OpenVAF and holds no events, so it runs in ngspice beside the pin drivers of the transistor benches. ``make model`` compiles it to ``build/model/mudtone.osdi``, which a deck loads with ``pre_osdi``.

Each path turns its square-wave input into a sine with a low-pass biquad on two internal nodes and a single pole for the coupler and the Gm input. Each Gm stage is a transconductance with a cubic term in its difference current and a square term in its common-mode current. The multiplexer follows the Q stage and sets the sign of its difference current from ``SEL``. The mixer splits each of the four drain currents over its four switches by their conductance, which is a smooth function of the carrier phase on each switch gate, and the summer is a conductance from VDDA to each output with the output capacitance beside it. The 0.5 pF load per side stays in the testbench.

Equations
---------

With the input :math:`u = \tanh((V_{BB} - V_{th,in})/V_{edge,in})` of each path, the biquad is

.. math::

   \frac{dV_1}{dt} = \omega_0 \left(s\,u - V_2 - \frac{V_1}{Q}\right), \qquad
   \frac{dV_2}{dt} = \omega_0 V_1, \qquad
   \tau \frac{dV_g}{dt} = V_2 - V_g

and the Gm stage gives :math:`i_d = g_m (v + a_3 v^3) + I_{os}` and :math:`i_{cm} = I_D + g_m a_2 v^2`, with :math:`v = V_g`. The multiplexer multiplies the Q stage's :math:`i_d`, offset included, by :math:`\pm 1` and leaves its :math:`i_{cm}` alone. A drain current reaches the output through switch k in the share :math:`g_k/\sum g`, where :math:`g_k = \ln(1 + e^{(V_{LO,k} - V_{th,LO})/V_{edge,LO}})`. The crossed multiplexer state has its own gain and its own pole time constant on the Q path.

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

The wide range is the only one that ``model_agreement`` fits. The data record fits the narrow range the same way from ``baseband_fit.sp`` at range 0.

Agreement
---------

``model_agreement`` is a command bench (``python3 -m mudtone_model agreement``). For each fixed-seed draw it runs ``baseband_fit.sp`` and the whole-circuit ``tx_wide`` deck, unchanged, side by side on the draw's header and netlist (extracted core). When the fit is done, the model runs on the same pin drivers (``benches/model/model_tx.sp``), with the logic on the BBI pin giving READY and ``SEL``, and with its carrier running from time zero, because a carrier started a tone period before READY left the model's image drifting for about three tone periods (design note on the model's image drift). Both records are measured by the same ``mudtone_meas`` code, and ``sideband_error_db`` is the worse symbol's difference of unwanted sideband between the model and the transistors. The bench exits non-zero when a simulation, the fit or a measurement fails.

Run with ``signoff sim signoff/mudtone.toml model_agreement --corner tt --samples 3 --out build/sim/model_agreement`` on commit b837e79, the first attempt met the row, so no term was added:

.. list-table::
   :header-rows: 1

   * - Draw
     - Transistor, 0 / 1 (dBc)
     - Model, 0 / 1 (dBc)
     - Error (dB)
     - Floor (dBc)
   * - 1
     - 39.50 / 39.15
     - 39.65 / 39.05
     - 0.15
     - -56.7
   * - 2
     - 40.17 / 38.26
     - 40.38 / 38.89
     - 0.63
     - -53.4
   * - 3
     - 42.80 / 41.37
     - 42.54 / 41.01
     - 0.36
     - -55.6

The model's own floor reads -124 dBc. Each draw took 0.9 CPU-minutes for the baseband fit, 36.8 to 39.9 for ``tx_wide`` and 0.1 for the model, three draws side by side on a shared machine, so one draw takes about 41 minutes of wall time. The model reads a wanted tone within 0.6 mV of the transistors (20.8 to 23.5 mV against 21.3 to 23.9 mV). It does not reproduce the carrier leak: the transistors read -21.9 to -6.3 dBc at fc, the model -32.9 to -21.0 dBc from the static offsets alone, in line with the carrier leak arising only with the carrier running.

Yield
-----

``model_yield`` (``python3 -m mudtone_model yield``) runs ``baseband_fit.sp`` at range 1 for seeds 1 to 8 with mismatch on, three at a time, about 5.5 CPU-minutes in all. Eight draws match the wide-range I/Q spread rows and keep the bench near two minutes. The straight record of each draw gives its Q/I gain and phase error, and the crossed record the crossed state's mean offset. The median fit of the eight draws is the nominal model. From it, 1,000 draws (seed 20240) of the Q path's gm and f0 are made so that the model's gain and phase error at fm follow normal distributions with the measured means and spreads. Each draw's sideband is the image-rejection equation of the worse multiplexer state, and every draw is written to ``yield_draws.csv`` (``gain_error_pct``, ``phase_error_deg``, ``sideband_dbc``) in the run folder.

Run with ``signoff sim signoff/mudtone.toml model_yield --corner tt --out build/sim/model_yield`` on commit b837e79:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``yield_pct`` (30 dBc or better)
     - 96.2%
   * - Q/I gain error, mean and spread
     - 0.63%, 2.91%
   * - Phase error, mean and spread
     - -0.08 deg, 0.75 deg
   * - Worst draw
     - 25.9 dBc (10.7%, -0.53 deg)
   * - Median draw
     - 38.0 dBc
   * - Worst transistor draw (baseband image rejection)
     - 28.9 dB

The stretch target of 99% is not met. The gain spread sets the yield.

Data record
-----------

``make record`` runs 256 pseudo-random symbols (seed 1625) through the model in both ranges, outside CI. Each range is first fitted from its own ``baseband_fit.sp`` run at tt without mismatch on the extracted core, then ``benches/model/model_record.sp`` sends the bits through the logic (``build/ctrl.vvp``) to ``SEL``. A wide-range symbol lasts two tone periods and a narrow-range symbol one, the shortest that the DATA synchroniser passes. The step is 1/32 of a carrier period in the wide range and 1/16 in the narrow range, where the record spans 3.3 ms. A symbol is right when its strongest bin from fc - 4fm to fc + 4fm is the wanted sideband and ``SEL`` matches its bit. The plot (``doc/model_record.png``) shows the output's instantaneous frequency over the first 24 symbols of each range, against the bits.

Run with ``make record`` on commit b837e79:

.. list-table::
   :header-rows: 1

   * - Range
     - Symbols right
     - Worst sideband (dBc)
     - Median sideband (dBc)
     - CPU (min)
   * - wide
     - 256 of 256
     - 59.9
     - 65.1
     - 0.8 fit, 2.6 record
   * - narrow
     - 256 of 256
     - 34.9
     - 44.8
     - 0.7 fit, 13.0 record

The narrow-range sidebands carry the error of the 1/16 step, which was 0.5 dB on the wide-range check, and its narrow symbols spread more than the wide ones. That spread was not traced further.
