// Two clock gates on one clock. A flip-flop drives lgcp's GATE through two inverters and slgcp's
// GATE through one; slgcp's SCE comes from an input. lgcp's GCLK opens a latch whose data borrows
// and one whose data comes too late; slgcp's GCLK and its inverse open two latches in series.
module latch_gated (clk, en, scan_en, d1, d3, d4, q1, q3, q5);
  input clk, en, scan_en, d1, d3, d4;
  output q1, q3, q5;
  wire e1, e1_n, e2, e3, gclk1, gclk2, gclk2_n, q4, c1, c2, c3, c4;

  sg13g2_sdfbbp_1 f1 (.CLK(clk), .D(en), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(e1), .Q_N(e1_n));
  sg13g2_inv_1 i1 (.A(e1), .Y(e2));
  sg13g2_inv_1 i2 (.A(e2), .Y(e3));
  sg13g2_lgcp_1 g1 (.CLK(clk), .GATE(e3), .GCLK(gclk1));
  sg13g2_slgcp_1 g2 (.CLK(clk), .GATE(e2), .SCE(scan_en), .GCLK(gclk2));

  sg13g2_dlhq_1 l1 (.GATE(gclk1), .D(d1), .Q(q1));
  sg13g2_dlhq_1 l3 (.GATE(gclk1), .D(d3), .Q(q3));

  sg13g2_inv_1 i3 (.A(gclk2), .Y(gclk2_n));
  sg13g2_dlhq_1 l4 (.GATE(gclk2), .D(d4), .Q(q4));
  sg13g2_inv_1 i4 (.A(q4), .Y(c1));
  sg13g2_inv_1 i5 (.A(c1), .Y(c2));
  sg13g2_inv_1 i6 (.A(c2), .Y(c3));
  sg13g2_inv_1 i7 (.A(c3), .Y(c4));
  sg13g2_dlhq_1 l5 (.GATE(gclk2_n), .D(c4), .Q(q5));
endmodule
