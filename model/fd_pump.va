// Behavioural frequency-detector pump into C1
`include "disciplines.vams"
`include "constants.vams"

module fd_pump(UP, DN, OUT, VDD, VSS);
  inout UP, DN, OUT, VDD, VSS;
  electrical UP, DN, OUT, VDD, VSS;

  parameter real i_pump = 2.4e-3 from [0:inf);
  parameter real v_gate = 0.02 from (0:inf);
  parameter real v_sat = 0.05 from (0:inf);

  real vdd, up, dn, room_up, room_dn;

  analog begin
    vdd = V(VDD, VSS);
    up = 0.5 * (1 + tanh((V(UP, VSS) - 0.5 * vdd) / v_gate));
    dn = 0.5 * (1 + tanh((V(DN, VSS) - 0.5 * vdd) / v_gate));

    // each side fades within v_sat of its own rail
    room_up = tanh(max(V(VDD, OUT), 0.0) / v_sat);
    room_dn = tanh(max(V(OUT, VSS), 0.0) / v_sat);
    I(OUT, VSS) <+ -i_pump * (up * room_up - dn * room_dn);
  end
endmodule
