/* A skeleton with a table group: skeletons carry no numbers. */
cell (test_table) {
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
      cell_rise (scalar) {
        values ("0.1");
      }
    }
  }
}
