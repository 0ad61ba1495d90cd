/* Made-up scan latch for the Liberty unit tests: the SE constraints differ only in when. */
cell (test_sdlat) {
  latch (IQ, IQN) {
    enable : "GATE";
    data_in : "(D&!SE)|(SD&SE)";
  }
  pin (D) {
    direction : input;
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
      when : "!SE";
    }
  }
  pin (SD) {
    direction : input;
  }
  pin (SE) {
    direction : input;
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
      when : "D&!SD";
    }
    timing () {
      related_pin : "GATE";
      timing_type : setup_falling;
      when : "!D&SD";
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
      related_pin : "GATE";
      timing_type : rising_edge;
      timing_sense : non_unate;
    }
  }
}
