`include "constants.vams"
`include "disciplines.vams"

module mudtone(VDDA, VSS, LO0, LO90, LO180, LO270, BBI, BBQ, SEL, OUTP, OUTN);
  inout VDDA, VSS, OUTP, OUTN;
  input LO0, LO90, LO180, LO270, BBI, BBQ, SEL;
  electrical VDDA, VSS, LO0, LO90, LO180, LO270, BBI, BBQ, SEL, OUTP, OUTN;

  // biquad states (V1 band-pass, V2 low-pass) and Gm gate of each path
  electrical i1, i2, ig, q1, q2, qg, qc;

  // inputs
  parameter real input_threshold = 0.9;
  parameter real input_edge = 0.05 from (0:inf);
  parameter real sel_threshold = 0.9;
  parameter real sel_edge = 0.05 from (0:inf);

  // shapers
  parameter real f0_i = 1.625e6 from (0:inf);
  parameter real q_i = 1.5 from (0:inf);
  parameter real step_i = 25e-3;
  parameter real tau_i = 0 from [0:inf);
  parameter real f0_q = 1.625e6 from (0:inf);
  parameter real q_q = 1.5 from (0:inf);
  parameter real step_q = 25e-3;
  parameter real tau_q = 0 from [0:inf);

  // multiplexer: the crossed pair against the straight one
  parameter real crossed_gain = 0;
  parameter real crossed_delay = 0;

  // Gm stages
  parameter real gm_i = 1e-3;
  parameter real square_i = 0;
  parameter real cubic_i = 0;
  parameter real offset_i = 0;
  parameter real gm_q = 1e-3;
  parameter real square_q = 0;
  parameter real cubic_q = 0;
  parameter real offset_q = 0;
  parameter real drain_current = 80e-6;

  // mixer
  parameter real lo_threshold = 0.9;
  parameter real lo_edge = 0.2 from (0:inf);
  parameter real lo_capacitance = 0 from [0:inf);

  // summer
  parameter real load_conductance = 0.5e-3 from (0:inf);
  parameter real load_threshold = 0.55;
  parameter real output_capacitance = 0.1e-12 from [0:inf);

  real w_i, w_q, u_i, u_q, sign_q, v_i, v_qs, v_qc;
  real id_i, id_q, cm_i, cm_q, ip, in, qp, qn;
  real g0, g90, g180, g270, gsum, s0, s90, s180, s270;
  real to_outp, to_outn;

  // switch conductance against gate voltage, in units of its edge
  analog function real conductance;
    input x;
    real x;
    begin
      conductance = max(x, 0) + ln(1 + exp(-abs(x))) + 1e-9;
    end
  endfunction

  analog begin
    w_i = 2 * `M_PI * f0_i;
    w_q = 2 * `M_PI * f0_q;

    // square-wave drive
    u_i = tanh((V(BBI, VSS) - input_threshold) / input_edge);
    u_q = tanh((V(BBQ, VSS) - input_threshold) / input_edge);

    // biquads: dV1/dt = w0 (step u - V2 - V1/q), dV2/dt = w0 V1
    I(i1) <+ ddt(V(i1)) / w_i - (step_i * u_i - V(i2) - V(i1) / q_i);
    I(i2) <+ ddt(V(i2)) / w_i - V(i1);
    I(q1) <+ ddt(V(q1)) / w_q - (step_q * u_q - V(q2) - V(q1) / q_q);
    I(q2) <+ ddt(V(q2)) / w_q - V(q1);

    // coupling and Gm input pole
    I(ig) <+ tau_i * ddt(V(ig)) + V(ig) - V(i2);
    I(qg) <+ tau_q * ddt(V(qg)) + V(qg) - V(q2);
    I(qc) <+ max(tau_q + crossed_delay, 0) * ddt(V(qc)) + V(qc) - V(q2);

    // Gm stages: odd terms in the difference, the square term in the common mode
    // The multiplexer follows the Q stage, so it swaps the whole difference current, offset included,
    // and leaves the common mode alone.
    sign_q = tanh((V(SEL, VSS) - sel_threshold) / sel_edge);
    v_i = V(ig);
    v_qs = V(qg);
    v_qc = (1 + crossed_gain) * V(qc);
    id_i = gm_i * (v_i + cubic_i * v_i * v_i * v_i) + offset_i;
    id_q = (1 - sign_q) / 2 * (gm_q * (v_qs + cubic_q * v_qs * v_qs * v_qs) + offset_q)
         - (1 + sign_q) / 2 * (gm_q * (v_qc + cubic_q * v_qc * v_qc * v_qc) + offset_q);
    cm_i = drain_current + gm_i * square_i * v_i * v_i;
    cm_q = drain_current + gm_q * square_q * ((1 - sign_q) / 2 * v_qs * v_qs + (1 + sign_q) / 2 * v_qc * v_qc);
    ip = cm_i + id_i / 2;
    in = cm_i - id_i / 2;
    qp = cm_q + id_q / 2;
    qn = cm_q - id_q / 2;

    // mixer: each drain current splits over its four switches by their conductance
    g0 = conductance((V(LO0, VSS) - lo_threshold) / lo_edge);
    g90 = conductance((V(LO90, VSS) - lo_threshold) / lo_edge);
    g180 = conductance((V(LO180, VSS) - lo_threshold) / lo_edge);
    g270 = conductance((V(LO270, VSS) - lo_threshold) / lo_edge);
    gsum = g0 + g90 + g180 + g270;
    s0 = g0 / gsum;
    s90 = g90 / gsum;
    s180 = g180 / gsum;
    s270 = g270 / gsum;
    to_outp = ip * s0 + in * s180 + qp * s90 + qn * s270;
    to_outn = ip * s180 + in * s0 + qp * s270 + qn * s90;

    I(LO0, VSS) <+ lo_capacitance * ddt(V(LO0, VSS));
    I(LO90, VSS) <+ lo_capacitance * ddt(V(LO90, VSS));
    I(LO180, VSS) <+ lo_capacitance * ddt(V(LO180, VSS));
    I(LO270, VSS) <+ lo_capacitance * ddt(V(LO270, VSS));

    // summer: diode loads as a conductance above their threshold; the dump current returns to VDDA
    I(OUTP, VSS) <+ to_outp;
    I(OUTN, VSS) <+ to_outn;
    I(VDDA, VSS) <+ ip + in + qp + qn - to_outp - to_outn;
    I(VDDA, OUTP) <+ load_conductance * (V(VDDA, OUTP) - load_threshold);
    I(VDDA, OUTN) <+ load_conductance * (V(VDDA, OUTN) - load_threshold);
    I(OUTP, VSS) <+ output_capacitance * ddt(V(OUTP, VSS));
    I(OUTN, VSS) <+ output_capacitance * ddt(V(OUTN, VSS));
  end
endmodule
