// The two-latch hand case: a buffer into a latch open while clk is high, two buffers into a
// latch open while clk is low, to an output.
module two_latch (clk, din, dout);
  input clk, din;
  output dout;
  wire a, q1, b, c;

  hand_buf b1 (.A(din), .Y(a));
  hand_latch l1 (.GATE(clk), .D(a), .Q(q1));
  hand_buf b2 (.A(q1), .Y(b));
  hand_buf b3 (.A(b), .Y(c));
  hand_latch_n l2 (.GATE_N(clk), .D(c), .Q(dout));
endmodule
