// Data just before and just after the last time a latch can take it, t_c - t_su.
module late_data (clk, dj, dk, qj, qk);
  input clk, dj, dk;
  output qj, qk;

  hand_latch lj (.GATE(clk), .D(dj), .Q(qj));
  hand_latch lk (.GATE(clk), .D(dk), .Q(qk));
endmodule
