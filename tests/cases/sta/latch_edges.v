// OpenSTA's latch relations: a rise-launched flip-flop through two inverters into a latch open
// while clk is high, which opens at the launch itself; an input launched on clk's fall into a
// latch open while clk is low, which opens at that same fall.
module latch_edges (clk, din, dl, q, ql);
  input clk, din, dl;
  output q, ql;
  wire q1, q1_n, n1, n2;

  sg13g2_sdfbbp_1 f1 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .RESET_B(1'b1), .SET_B(1'b1),
                      .Q(q1), .Q_N(q1_n));
  sg13g2_inv_1 i1 (.A(q1), .Y(n1));
  sg13g2_inv_1 i2 (.A(n1), .Y(n2));
  sg13g2_dlhq_1 l1 (.GATE(clk), .D(n2), .Q(q));
  sg13g2_dllrq_1 l2 (.GATE_N(clk), .D(dl), .RESET_B(1'b1), .Q(ql));
endmodule
