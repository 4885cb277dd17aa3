// Behavioural ring with its band bank, prescaler and swallow counter
`include "disciplines.vams"
`include "constants.vams"

module vco_bank(VCTRL, VREG, B4, B3, B2, B1, B0, S3, S2, S1, S0, DIV, CNTCLK, VDD, VSS);
  inout VCTRL, VREG, B4, B3, B2, B1, B0, S3, S2, S1, S0, DIV, CNTCLK, VDD, VSS;
  electrical VCTRL, VREG, B4, B3, B2, B1, B0, S3, S2, S1, S0, DIV, CNTCLK, VDD, VSS;

  parameter real f_ref = 250e6 from (0:inf);

  // codes of the measured bands, rising
  parameter real a_0 = 0;
  parameter real a_1 = 4;
  parameter real a_2 = 8;
  parameter real a_3 = 12;
  parameter real a_4 = 16;
  parameter real a_5 = 20;
  parameter real a_6 = 24;
  parameter real a_7 = 28;
  parameter real a_8 = 31;

  // band curve of each measured band (Hz, v in V)
  parameter real c0_0 = 4.0e9;
  parameter real c1_0 = 1.5e9;
  parameter real c2_0 = 0;
  parameter real c3_0 = 0;
  parameter real c0_1 = 4.0e9;
  parameter real c1_1 = 1.5e9;
  parameter real c2_1 = 0;
  parameter real c3_1 = 0;
  parameter real c0_2 = 4.0e9;
  parameter real c1_2 = 1.5e9;
  parameter real c2_2 = 0;
  parameter real c3_2 = 0;
  parameter real c0_3 = 4.0e9;
  parameter real c1_3 = 1.5e9;
  parameter real c2_3 = 0;
  parameter real c3_3 = 0;
  parameter real c0_4 = 4.0e9;
  parameter real c1_4 = 1.5e9;
  parameter real c2_4 = 0;
  parameter real c3_4 = 0;
  parameter real c0_5 = 4.0e9;
  parameter real c1_5 = 1.5e9;
  parameter real c2_5 = 0;
  parameter real c3_5 = 0;
  parameter real c0_6 = 4.0e9;
  parameter real c1_6 = 1.5e9;
  parameter real c2_6 = 0;
  parameter real c3_6 = 0;
  parameter real c0_7 = 4.0e9;
  parameter real c1_7 = 1.5e9;
  parameter real c2_7 = 0;
  parameter real c3_7 = 0;
  parameter real c0_8 = 4.0e9;
  parameter real c1_8 = 1.5e9;
  parameter real c2_8 = 0;
  parameter real c3_8 = 0;
  // measured span of VCTRL, beyond which each band holds its end frequency
  parameter real v_low = 0.05;
  parameter real v_high = 0.65;
  parameter real f_max = 9e9 from (0:inf);
  parameter real f_min = 0.5e9 from (0:inf);

  // supply pushing, relative per volt of VREG about vreg0
  parameter real k_push = 0;
  parameter real vreg0 = 0.55 from (0:inf);

  // temperature drift, a relative change reached linearly over t_ramp from t_drift
  parameter real drift = 0;
  parameter real t_drift = 0 from [0:inf);
  parameter real t_ramp = 1e-6 from (0:inf);

  // DIV phase at time zero, in DIV cycles after the REF edge at t_ref0
  parameter real theta0 = 0;
  parameter real t_ref0 = 0;
  parameter real n0 = 20 from [1:inf);

  // a step of DIV's phase, in cycles, ramped in over t_shift_ramp from t_shift
  parameter real theta_shift = 0;
  parameter real t_shift = 0 from [0:inf);
  parameter real t_shift_ramp = 100e-12 from (0:inf);

  parameter real v_gate = 0.02 from (0:inf);
  parameter real k_edge = 56 from (0:inf);
  parameter real k_count = 56 from (0:inf);
  parameter real r_out = 100 from (0:inf);

  // time-step bound within t_edge_window of DIV's rising edges (0 leaves the step free)
  parameter real t_edge_step = 0 from [0:inf);
  parameter real t_edge_window = 30e-12 from (0:inf);

  real vdd, v, band, s, n, f, weight, period, supply, heat, theta, psi, phase, to_edge;

  analog function real bit;
    input level, vdd, v_gate;
    real level, vdd, v_gate;
    bit = 0.5 * (1 + tanh((level - 0.5 * vdd) / v_gate));
  endfunction

  // Anchor weights interpolate the period linearly in the code, since the bank's
  // capacitance is linear in the code.
  analog function real hat;
    input x, centre, lower, upper;
    real x, centre, lower, upper;
    if (x <= centre)
      hat = max(0.0, (x - lower) / (centre - lower));
    else
      hat = max(0.0, (upper - x) / (upper - centre));
  endfunction

  analog begin
    vdd = V(VDD, VSS);
    v = min(max(V(VCTRL, VSS), v_low), v_high);
    band = 16 * bit(V(B4, VSS), vdd, v_gate) + 8 * bit(V(B3, VSS), vdd, v_gate)
           + 4 * bit(V(B2, VSS), vdd, v_gate) + 2 * bit(V(B1, VSS), vdd, v_gate)
           + bit(V(B0, VSS), vdd, v_gate);
    s = 8 * bit(V(S3, VSS), vdd, v_gate) + 4 * bit(V(S2, VSS), vdd, v_gate)
        + 2 * bit(V(S1, VSS), vdd, v_gate) + bit(V(S0, VSS), vdd, v_gate);
    n = 16 + s;

    period = 0;
    f = c0_0 + v * (c1_0 + v * (c2_0 + v * c3_0));
    weight = hat(band, a_0, a_0 - 1, a_1);
    period = period + weight / max(f, f_min);
    f = c0_1 + v * (c1_1 + v * (c2_1 + v * c3_1));
    weight = hat(band, a_1, a_0, a_2);
    period = period + weight / max(f, f_min);
    f = c0_2 + v * (c1_2 + v * (c2_2 + v * c3_2));
    weight = hat(band, a_2, a_1, a_3);
    period = period + weight / max(f, f_min);
    f = c0_3 + v * (c1_3 + v * (c2_3 + v * c3_3));
    weight = hat(band, a_3, a_2, a_4);
    period = period + weight / max(f, f_min);
    f = c0_4 + v * (c1_4 + v * (c2_4 + v * c3_4));
    weight = hat(band, a_4, a_3, a_5);
    period = period + weight / max(f, f_min);
    f = c0_5 + v * (c1_5 + v * (c2_5 + v * c3_5));
    weight = hat(band, a_5, a_4, a_6);
    period = period + weight / max(f, f_min);
    f = c0_6 + v * (c1_6 + v * (c2_6 + v * c3_6));
    weight = hat(band, a_6, a_5, a_7);
    period = period + weight / max(f, f_min);
    f = c0_7 + v * (c1_7 + v * (c2_7 + v * c3_7));
    weight = hat(band, a_7, a_6, a_8);
    period = period + weight / max(f, f_min);
    f = c0_8 + v * (c1_8 + v * (c2_8 + v * c3_8));
    weight = hat(band, a_8, a_7, a_8 + 1);
    period = period + weight / max(f, f_min);
    supply = 1 + k_push * (V(VREG, VSS) - vreg0);
    heat = 1 + drift * min(max(($abstime - t_drift) / t_ramp, 0.0), 1.0);
    f = min(max(supply * heat / period, f_min), f_max);

    // DIV and CNTCLK phases, each integrated as its excess over a fixed rate so that the
    // states stay small
    theta = theta0 + idt(f / n - f_ref, 0)
            + theta_shift * min(max(($abstime - t_shift) / t_shift_ramp, 0.0), 1.0);
    psi = idt(f / 4 - 0.25 * n0 * f_ref, 0);
    phase = f_ref * ($abstime - t_ref0) + theta;
    I(DIV, VSS) <+ (V(DIV, VSS) - 0.5 * vdd * (1 + tanh(k_edge * sin(`M_TWO_PI * phase))))
                   / r_out;

    // DIV rises where its phase passes a whole cycle. Fine steps there keep the XSPICE bridges'
    // sampling delay on DIV's edge small, while the rest of the cycle runs at the deck's step.
    if (t_edge_step > 0) begin
      to_edge = phase - floor(phase);
      to_edge = min(to_edge, 1 - to_edge) / f_ref;
      if (to_edge < t_edge_window)
        $bound_step(t_edge_step);
    end
    I(CNTCLK, VSS) <+ (V(CNTCLK, VSS) - 0.5 * vdd * (1 + tanh(k_count
                       * sin(`M_TWO_PI * (0.25 * n0 * f_ref * $abstime + psi))))) / r_out;
  end
endmodule
