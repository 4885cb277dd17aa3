// Behavioural precharge buffer of the filter, driving VC1 toward VPRE while PRE is high
`include "disciplines.vams"
`include "constants.vams"

module preset_buf(PRE, EN, OUT, VDD, VSS);
  inout PRE, EN, OUT, VDD, VSS;
  electrical PRE, EN, OUT, VDD, VSS;

  parameter real vpre = 0.36 from (0:inf);
  parameter real i_max = 0.9e-3 from (0:inf);
  parameter real g_on = 20e-3 from (0:inf);
  parameter real v_gate = 0.02 from (0:inf);

  real vdd, on, pull;

  analog begin
    vdd = V(VDD, VSS);
    on = 0.25 * (1 + tanh((V(PRE, VSS) - 0.5 * vdd) / v_gate))
              * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / v_gate));
    pull = g_on * (vpre - V(OUT, VSS));
    pull = i_max * tanh(pull / i_max);
    I(OUT, VSS) <+ -on * pull;
  end
endmodule
