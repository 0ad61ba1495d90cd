/* Test skeleton of sg13g2_dlhq_1, written for the Liberty unit tests. */
cell (sg13g2_dlhq_1) {
  latch (IQ, IQN) {
    enable : "GATE";
    data_in : "D";
  }
  pin (D) {
    direction : input;
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
    }
    timing () {
      related_pin : "GATE";
      timing_type : hold_falling;
    }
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
