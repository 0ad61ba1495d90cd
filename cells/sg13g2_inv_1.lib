/* Liberty skeleton of sg13g2_inv_1 (zerooffset-arcdelay, architecture §6.5).
   Pins, function and arcs only: the characteriser reads it to know what to measure, and
   the writer fills area, pg_pins, capacitance and the tables. No number is given here. */
cell (sg13g2_inv_1) {
  pin (A) {
    direction : input;
  }
  pin (Y) {
    direction : output;
    function : "!A";
    timing () {
      related_pin : "A";
      timing_type : combinational;
      timing_sense : negative_unate;
    }
  }
}
