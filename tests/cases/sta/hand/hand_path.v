// The hand calculation: a flip-flop, three inverters and a flip-flop on one clock.
module hand_path (clk, din, dout);
  input clk, din;
  output dout;
  wire q1, n1, n2, n3;

  hand_dff f1 (.CLK(clk), .D(din), .Q(q1));
  hand_inv i1 (.A(q1), .Y(n1));
  hand_inv i2 (.A(n1), .Y(n2));
  hand_inv i3 (.A(n2), .Y(n3));
  hand_dff f2 (.CLK(clk), .D(n3), .Q(dout));
endmodule
