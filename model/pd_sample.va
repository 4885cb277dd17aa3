// Behavioural sampling phase detector: time-error ramp, sample and held output
`include "disciplines.vams"
`include "constants.vams"

module pd_sample(REF, FB, TERR, CURVE, HOLD, VDD, VSS);
  inout REF, FB, TERR, CURVE, HOLD, VDD, VSS;
  electrical REF, FB, TERR, CURVE, HOLD, VDD, VSS;
  electrical sample;

  // share of the last held value left after a transfer, Cin / (Cs + Cin)
  parameter real memory = 0.2 from [0.01:0.9];
  // Charges stay far above ngspice's chgtol (1e-14 C), so that truncation
  // error control sees a fraction of a ps. Hence the large unit capacitances.
  parameter real c_s = 100e-12 from (0:inf);
  parameter real v_gate = 0.02 from (0:inf);
  parameter real track_level = 0.7 from (0.5:1);
  parameter real transfer_level = 0.85 from (0.5:1);
  parameter real tau_on = 0.5e-12 from (0:inf);
  parameter real tau_reset = 20e-12 from (0:inf);
  parameter real g_leak = 1e-12 from (0:inf);

  real vdd, r, d, none, track, transfer, c_h, g_on, c_unit;

  analog begin
    vdd = V(VDD, VSS);
    r = 0.5 * (1 + tanh((V(REF, VSS) - 0.5 * vdd) / v_gate));
    d = 0.5 * (1 + tanh((V(FB, VSS) - 0.5 * vdd) / v_gate));
    none = (1 - r) * (1 - d);

    // Tracking and transfer are gated at levels above the ramp's, so that the sample
    // catches up with the ramp's end before tracking stops, and the transfer starts
    // after that and ends before the falling edges move the ramp again.
    track = 1 - 0.25 * (1 + tanh((V(REF, VSS) - track_level * vdd) / v_gate))
                      * (1 + tanh((V(FB, VSS) - track_level * vdd) / v_gate));
    transfer = 0.25 * (1 + tanh((V(REF, VSS) - transfer_level * vdd) / v_gate))
                    * (1 + tanh((V(FB, VSS) - transfer_level * vdd) / v_gate));

    // Time error, 1 V per ns, FB late positive. It ramps while one input is high,
    // stands while both are high and is cleared while both are low. The falling
    // edges disturb it only after the transfer is over.
    c_unit = 1e-9;
    I(TERR, VSS) <+ c_unit * ddt(V(TERR, VSS)) - c_unit * 1e9 * (r - d)
                    + c_unit * none * V(TERR, VSS) / tau_reset + g_leak * V(TERR, VSS);

    // Sample tracks the transfer curve until both inputs are high, then shares
    // its charge with the held node.
    c_h = c_s * memory / (1 - memory);
    g_on = c_s / tau_on;
    I(sample, VSS) <+ c_s * ddt(V(sample, VSS))
                      + g_on * track * (V(sample, VSS) - V(CURVE, VSS))
                      + g_on * transfer * (V(sample, VSS) - V(HOLD, VSS));
    I(HOLD, VSS) <+ c_h * ddt(V(HOLD, VSS)) + g_on * transfer * (V(HOLD, VSS) - V(sample, VSS))
                    + g_leak * V(HOLD, VSS);
  end
endmodule
