// Data 10 ps after and 10 ps before a latch opens, on a latch whose enable path is the slower
// (la, lb) and on one whose data path is the slower (lc, ld).
module open_edge (clk, da, db, dc, dd, qa, qb, qc, qd);
  input clk, da, db, dc, dd;
  output qa, qb, qc, qd;

  hand_latch_n la (.GATE_N(clk), .D(da), .Q(qa));
  hand_latch_n lb (.GATE_N(clk), .D(db), .Q(qb));
  hand_latch_n_slow_d lc (.GATE_N(clk), .D(dc), .Q(qc));
  hand_latch_n_slow_d ld (.GATE_N(clk), .D(dd), .Q(qd));
endmodule
