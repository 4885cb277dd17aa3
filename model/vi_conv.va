// Behavioural voltage-to-current converter into VCTRL
`include "disciplines.vams"
`include "constants.vams"

module vi_conv(IN, OUT, VDD, VSS);
  inout IN, OUT, VDD, VSS;
  electrical IN, OUT, VDD, VSS;

  parameter real gm = 0.2e-3 from (0:inf);
  parameter real i_sat = 16e-6 from (0:inf);
  parameter real v_sat = 0.05 from (0:inf);
  parameter real knee = 4 from [1:inf);

  real i, room;

  analog begin
    // Saturation with an adjustable knee. A tanh knee would already compress the
    // current by 11% at 50 ps, inside the detector's linear range.
    i = gm * V(IN, VSS);
    i = i / pow(1 + pow(abs(i) / i_sat, knee), 1 / knee);

    // output current fades within v_sat of either rail
    if (i > 0)
      room = tanh(max(V(VDD, OUT), 0.0) / v_sat);
    else
      room = tanh(max(V(OUT, VSS), 0.0) / v_sat);
    I(OUT, VSS) <+ -i * room;
  end
endmodule
