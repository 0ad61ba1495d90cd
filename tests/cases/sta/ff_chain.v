// A flip-flop, three inverters and a flip-flop on one ideal clock; scan enable tied low.
module ff_chain (clk, din, dout, tap);
  input clk, din;
  output dout, tap;
  wire q1, q1_n, n1, n2, n3, q2_n;

  sg13g2_sdfbbp_1 f1 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(q1), .Q_N(q1_n));
  sg13g2_inv_1 i1 (.A(q1), .Y(n1));
  sg13g2_inv_1 i2 (.A(n1), .Y(n2));
  sg13g2_inv_1 i3 (.A(n2), .Y(n3));
  sg13g2_inv_1 i4 (.A(n1), .Y(tap));
  sg13g2_sdfbbp_1 f2 (.CLK(clk), .D(n3), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(dout), .Q_N(q2_n));
endmodule
