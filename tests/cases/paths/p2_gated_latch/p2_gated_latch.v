// A flip-flop drives the clock gate's GATE through two inverters. The gated clock opens a latch
// (open while gclk is high) whose data comes from din through four inverters; five inverters on,
// a latch open while clk is low, and two inverters to an output. Both latches borrow.
module p2_gated_latch (clk, en, din, dout);
  input clk, en, din;
  output dout;
  wire e0, e1, e2, gclk, a1, a2, a3, a4, q1, b1, b2, b3, b4, b5, q2, c1;

  sg13g2_sdfbbp_1 f1 (.CLK(clk), .D(en), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1), .Q(e0));
  sg13g2_inv_1 ie1 (.A(e0), .Y(e1));
  sg13g2_inv_1 ie2 (.A(e1), .Y(e2));
  sg13g2_lgcp_1 g1 (.CLK(clk), .GATE(e2), .GCLK(gclk));

  sg13g2_inv_1 ia1 (.A(din), .Y(a1));
  sg13g2_inv_1 ia2 (.A(a1), .Y(a2));
  sg13g2_inv_1 ia3 (.A(a2), .Y(a3));
  sg13g2_inv_1 ia4 (.A(a3), .Y(a4));
  sg13g2_dlhq_1 l1 (.GATE(gclk), .D(a4), .Q(q1));
  sg13g2_inv_1 ib1 (.A(q1), .Y(b1));
  sg13g2_inv_1 ib2 (.A(b1), .Y(b2));
  sg13g2_inv_1 ib3 (.A(b2), .Y(b3));
  sg13g2_inv_1 ib4 (.A(b3), .Y(b4));
  sg13g2_inv_1 ib5 (.A(b4), .Y(b5));
  sg13g2_dllrq_1 l2 (.GATE_N(clk), .D(b5), .RESET_B(1'b1), .Q(q2));
  sg13g2_inv_1 ic1 (.A(q2), .Y(c1));
  sg13g2_inv_1 ic2 (.A(c1), .Y(dout));
endmodule
