// An input through four inverters into a latch open while clk is low, then four inverters into a
// latch open while clk is high, to an output. Both latches borrow.
module latch_pair (clk, din, dout);
  input clk, din;
  output dout;
  wire a1, a2, a3, a4, q1, b1, b2, b3, b4;

  sg13g2_inv_1 i1 (.A(din), .Y(a1));
  sg13g2_inv_1 i2 (.A(a1), .Y(a2));
  sg13g2_inv_1 i3 (.A(a2), .Y(a3));
  sg13g2_inv_1 i4 (.A(a3), .Y(a4));
  sg13g2_dllrq_1 l1 (.GATE_N(clk), .D(a4), .RESET_B(1'b1), .Q(q1));
  sg13g2_inv_1 i5 (.A(q1), .Y(b1));
  sg13g2_inv_1 i6 (.A(b1), .Y(b2));
  sg13g2_inv_1 i7 (.A(b2), .Y(b3));
  sg13g2_inv_1 i8 (.A(b3), .Y(b4));
  sg13g2_dlhq_1 l2 (.GATE(clk), .D(b4), .Q(dout));
endmodule
