// Memoryless third-order transconductance of the Wralin stage, referred to RFIN.

`include "disciplines.vams"

module wralin_stage(in, out, ref);
  inout in, out, ref;
  electrical in, out, ref;

  parameter real a1 = 0.0;   // A/V
  parameter real a2 = 0.0;   // A/V^2
  parameter real a3 = 0.0;   // A/V^3

  real v;

  analog begin
    v = V(in, ref);
    I(out, ref) <+ a1 * v + a2 * v * v + a3 * v * v * v;
  end
endmodule
