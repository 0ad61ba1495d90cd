// An input through four inverters into a latch open while clk is low, then seven inverters into a
// latch open while clk is high, then two inverters to an output. Both latches borrow.
module p1_two_latch (clk, din, dout);
  input clk, din;
  output dout;
  wire a1, a2, a3, a4, q1, b1, b2, b3, b4, b5, b6, b7, q2, c1;

  sg13g2_inv_1 ia1 (.A(din), .Y(a1));
  sg13g2_inv_1 ia2 (.A(a1), .Y(a2));
  sg13g2_inv_1 ia3 (.A(a2), .Y(a3));
  sg13g2_inv_1 ia4 (.A(a3), .Y(a4));
  sg13g2_dllrq_1 l1 (.GATE_N(clk), .D(a4), .RESET_B(1'b1), .Q(q1));
  sg13g2_inv_1 ib1 (.A(q1), .Y(b1));
  sg13g2_inv_1 ib2 (.A(b1), .Y(b2));
  sg13g2_inv_1 ib3 (.A(b2), .Y(b3));
  sg13g2_inv_1 ib4 (.A(b3), .Y(b4));
  sg13g2_inv_1 ib5 (.A(b4), .Y(b5));
  sg13g2_inv_1 ib6 (.A(b5), .Y(b6));
  sg13g2_inv_1 ib7 (.A(b6), .Y(b7));
  sg13g2_dlhq_1 l2 (.GATE(clk), .D(b7), .Q(q2));
  sg13g2_inv_1 ic1 (.A(q2), .Y(c1));
  sg13g2_inv_1 ic2 (.A(c1), .Y(dout));
endmodule
