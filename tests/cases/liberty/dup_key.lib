/* Two timing groups with equal cell, pin, related_pin, timing_type and when. */
cell (test_dup) {
  pin (D) {
    direction : input;
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
      when : "!SE";
    }
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
      when : "!SE";
    }
  }
  pin (SE) {
    direction : input;
  }
  pin (GATE) {
    direction : input;
    clock : true;
  }
}
