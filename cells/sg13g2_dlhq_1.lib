/* Liberty skeleton of sg13g2_dlhq_1 (zerooffset-arcdelay, architecture §6.5): a positive
   latch, transparent while GATE is high. Pins, function, latch group and arcs only; the
   writer fills area, pg_pins, capacitance and the tables. D's setup and hold are to GATE
   falling, the closing edge; GATE's min_pulse_width is its high (open) pulse. */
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
    timing () {
      related_pin : "GATE";
      timing_type : min_pulse_width;
    }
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
