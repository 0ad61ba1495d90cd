// Scan flip-flops with SCE driven: f1 shifts from scan_in, f2 from f1's Q_N, and f3 has SCD
// tied low, so that only one of its two SCE groups can be sensitised.
module ff_scan (clk, scan_enable, scan_in, a, b, q, q3);
  input clk, scan_enable, scan_in, a, b;
  output q, q3;
  wire q1, q1_n, n1, n2, q_n, q3_n;

  sg13g2_sdfbbp_1 f1 (.CLK(clk), .D(a), .SCD(scan_in), .SCE(scan_enable), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(q1), .Q_N(q1_n));
  sg13g2_inv_1 i1 (.A(q1), .Y(n1));
  sg13g2_inv_1 i2 (.A(n1), .Y(n2));
  sg13g2_sdfbbp_1 f2 (.CLK(clk), .D(n2), .SCD(q1_n), .SCE(scan_enable), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(q), .Q_N(q_n));
  sg13g2_sdfbbp_1 f3 (.CLK(clk), .D(b), .SCD(1'b0), .SCE(scan_enable), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(q3), .Q_N(q3_n));
endmodule
