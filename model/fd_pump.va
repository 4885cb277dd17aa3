// Behavioural frequency-detector pump into VCTRL, each polarity on its own measured curve
`include "disciplines.vams"
`include "constants.vams"

module fd_pump(UP, DN, OUT, VDD, VSS);
  inout UP, DN, OUT, VDD, VSS;
  electrical UP, DN, OUT, VDD, VSS;

  // pulse currents, quintic in the output voltage (A, ascending powers of V)
  parameter real up0 = 0.3e-3;
  parameter real up1 = 0.0;
  parameter real up2 = 0.0;
  parameter real up3 = 0.0;
  parameter real up4 = 0.0;
  parameter real up5 = 0.0;
  parameter real dn0 = 0.3e-3;
  parameter real dn1 = 0.0;
  parameter real dn2 = 0.0;
  parameter real dn3 = 0.0;
  parameter real dn4 = 0.0;
  parameter real dn5 = 0.0;

  // span of the measured curves; beyond it each current holds its end value
  parameter real v_low = 0.05;
  parameter real v_high = 0.65;

  parameter real v_gate = 0.02 from (0:inf);
  parameter real v_sat = 0.01 from (0:inf);

  real vdd, v, up, dn, i_up, i_dn, room_up, room_dn;

  analog begin
    vdd = V(VDD, VSS);
    up = 0.5 * (1 + tanh((V(UP, VSS) - 0.5 * vdd) / v_gate));
    dn = 0.5 * (1 + tanh((V(DN, VSS) - 0.5 * vdd) / v_gate));

    v = min(max(V(OUT, VSS), v_low), v_high);
    i_up = max(up0 + v * (up1 + v * (up2 + v * (up3 + v * (up4 + v * up5)))), 0.0);
    i_dn = max(dn0 + v * (dn1 + v * (dn2 + v * (dn3 + v * (dn4 + v * dn5)))), 0.0);

    // The curves stop short of the rails, so each side is taken to zero at its own rail.
    room_up = tanh(max(V(VDD, OUT), 0.0) / v_sat);
    room_dn = tanh(max(V(OUT, VSS), 0.0) / v_sat);
    I(OUT, VSS) <+ -(up * i_up * room_up - dn * i_dn * room_dn);
  end
endmodule
