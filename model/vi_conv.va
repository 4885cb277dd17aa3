// Behavioural voltage-to-current converter into VCTRL
`include "disciplines.vams"
`include "constants.vams"

module vi_conv(IN, OUT, VDD, VSS);
  inout IN, OUT, VDD, VSS;
  electrical IN, OUT, VDD, VSS;
  electrical lag;

  parameter real gm = 0.2e-3 from (0:inf);
  parameter real i_sat = 16e-6 from (0:inf);
  parameter real v_sat = 0.05 from (0:inf);
  parameter real knee = 4 from [1:inf);
  parameter real tau = 0 from [0:inf);

  real i, room;

  analog begin
    // Saturation with an adjustable knee. A tanh knee would already compress the
    // current by 11% at 50 ps, inside the detector's linear range.
    i = gm * V(IN, VSS);
    i = i / pow(1 + pow(abs(i) / i_sat, knee), 1 / knee);

    // output pole, with the current carried as 1 V per mA on the lag node
    I(lag, VSS) <+ V(lag, VSS) - 1e3 * i + tau * ddt(V(lag, VSS));

    // output current fades within v_sat of either rail
    if (V(lag, VSS) > 0)
      room = tanh(max(V(VDD, OUT), 0.0) / v_sat);
    else
      room = tanh(max(V(OUT, VSS), 0.0) / v_sat);
    I(OUT, VSS) <+ -1e-3 * V(lag, VSS) * room;
  end
endmodule
