/* Test skeleton of sg13g2_inv_1, written for the Liberty unit tests. */
cell (sg13g2_inv_1) {
  pin (A) {
    direction : input;
  }
  pin (Y) {
    direction : output;
    function : "!A";
    max_capacitance : 0.3;
    timing () {
      related_pin : "A";
      timing_type : combinational;
      timing_sense : negative_unate;
    }
  }
}
