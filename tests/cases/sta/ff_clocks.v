// A propagated clock through an inverter tree: f1 captures on the rising edge, f2 on the falling
// one; the inputs and outputs are timed against a virtual clock of another period.
module ff_clocks (clk, a, b, y, z);
  input clk, a, b;
  output y, z;
  wire c1, c2, c3, q1, q1_n, q2, q2_n, n1, n2;

  sg13g2_inv_1 ck1 (.A(clk), .Y(c1));
  sg13g2_inv_1 ck2 (.A(c1), .Y(c2));
  sg13g2_inv_1 ck3 (.A(c2), .Y(c3));
  sg13g2_sdfbbp_1 f1 (.CLK(c2), .D(a), .SCD(b), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1), .Q(q1), .Q_N(q1_n));
  sg13g2_inv_1 i1 (.A(q1), .Y(n1));
  sg13g2_inv_1 i2 (.A(n1), .Y(n2));
  sg13g2_sdfbbp_1 f2 (.CLK(c3), .D(n2), .SCD(b), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1), .Q(q2), .Q_N(q2_n));
  sg13g2_inv_1 i3 (.A(q2), .Y(y));
  sg13g2_inv_1 i4 (.A(q1_n), .Y(z));
endmodule
