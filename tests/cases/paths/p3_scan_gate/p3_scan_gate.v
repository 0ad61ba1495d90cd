// A flip-flop drives the scan clock gate's SCE through two inverters (GATE comes from an input that SPICE holds low). The gated
// clock's inverse opens l1 and the gated clock opens l2: din through four inverters into l1, seven
// inverters into l2, and two inverters to an output. Both latches borrow.
module p3_scan_gate (clk, se, ge, din, dout);
  input clk, se, ge, din;
  output dout;
  wire s0, s1, s2, gclk, gclk_n, a1, a2, a3, a4, q1, b1, b2, b3, b4, b5, b6, b7, q2, c1;

  sg13g2_sdfbbp_1 f1 (.CLK(clk), .D(se), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1), .Q(s0));
  sg13g2_inv_1 is1 (.A(s0), .Y(s1));
  sg13g2_inv_1 is2 (.A(s1), .Y(s2));
  sg13g2_slgcp_1 g1 (.CLK(clk), .GATE(ge), .SCE(s2), .GCLK(gclk));
  sg13g2_inv_1 ig1 (.A(gclk), .Y(gclk_n));

  sg13g2_inv_1 ia1 (.A(din), .Y(a1));
  sg13g2_inv_1 ia2 (.A(a1), .Y(a2));
  sg13g2_inv_1 ia3 (.A(a2), .Y(a3));
  sg13g2_inv_1 ia4 (.A(a3), .Y(a4));
  sg13g2_dlhq_1 l1 (.GATE(gclk_n), .D(a4), .Q(q1));
  sg13g2_inv_1 ib1 (.A(q1), .Y(b1));
  sg13g2_inv_1 ib2 (.A(b1), .Y(b2));
  sg13g2_inv_1 ib3 (.A(b2), .Y(b3));
  sg13g2_inv_1 ib4 (.A(b3), .Y(b4));
  sg13g2_inv_1 ib5 (.A(b4), .Y(b5));
  sg13g2_inv_1 ib6 (.A(b5), .Y(b6));
  sg13g2_inv_1 ib7 (.A(b6), .Y(b7));
  sg13g2_dlhq_1 l2 (.GATE(gclk), .D(b7), .Q(q2));
  sg13g2_inv_1 ic1 (.A(q2), .Y(c1));
  sg13g2_inv_1 ic2 (.A(c1), .Y(dout));
endmodule
