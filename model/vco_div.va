// Behavioural ring oscillator and divide-by-N, one band
`include "disciplines.vams"
`include "constants.vams"

module vco_div(VCTRL, DIV, PHI, VDD, VSS);
  inout VCTRL, DIV, PHI, VDD, VSS;
  electrical VCTRL, DIV, PHI, VDD, VSS;

  parameter real n = 23 from [1:inf);
  parameter real f_ref = 250e6 from (0:inf);

  // band curve f = c0 + c1 v + c2 v^2 + c3 v^3 (Hz, v in V)
  parameter real c0 = 5.75e9;
  parameter real c1 = 0;
  parameter real c2 = 0;
  parameter real c3 = 0;
  parameter real f_max = 8e9 from (0:inf);
  parameter real f_min = 1e9 from (0:inf);

  // DIV late by t_start at time zero
  parameter real t_start = 0;
  parameter real t_ref0 = 0;

  parameter real k_edge = 56 from (0:inf);
  parameter real r_out = 100 from (0:inf);

  real vdd, v, f, phi, x;

  analog begin
    vdd = V(VDD, VSS);
    v = min(max(V(VCTRL, VSS), 0.0), vdd);
    f = c0 + v * (c1 + v * (c2 + v * c3));
    f = min(max(f, f_min), f_max);

    // Excess phase against N f_ref, in oscillator cycles. Integrating only the
    // excess keeps the state near zero, so tolerances never meet thousands of cycles.
    // The start phase is added outside idt because OpenVAF applies the initial
    // condition to the operating point alone and starts the transient from zero.
    phi = -t_start * n * f_ref + idt(f - n * f_ref, 0);

    x = f_ref * ($abstime - t_ref0) + phi / n;
    I(DIV, VSS) <+ (V(DIV, VSS) - 0.5 * vdd * (1 + tanh(k_edge * sin(`M_TWO_PI * x)))) / r_out;
    V(PHI, VSS) <+ phi;
  end
endmodule
