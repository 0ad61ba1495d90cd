/* Liberty skeleton of sg13g2_dlhq_1 (zerooffset-arcdelay, architecture §6.5): a positive
   latch, transparent while GATE is high. Pins, function, latch group and arcs only; the
   writer fills area, pg_pins, capacitance and the tables. D setup_falling / hold_falling
   to GATE are not characterised yet and stand in signoff/pending. */
cell (sg13g2_dlhq_1) {
  latch (IQ, IQN) {
    enable : "GATE";
    data_in : "D";
  }
  pin (D) {
    direction : input;
  }
  pin (GATE) {
    direction : input;
    clock : true;
  }
  pin (Q) {
    direction : output;
    function : "IQ";
    timing () {
      related_pin : "D";
      timing_type : combinational;
      timing_sense : positive_unate;
    }
    timing () {
      related_pin : "GATE";
      timing_type : rising_edge;
      timing_sense : non_unate;
    }
  }
}
