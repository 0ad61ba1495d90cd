/* Test skeleton of sg13g2_lgcp_1, written for the Liberty unit tests.
   The enable latch is transparent while CLK is low. */
cell (sg13g2_lgcp_1) {
  clock_gating_integrated_cell : "latch_posedge";
  statetable ("CLK GATE", "int_GATE") {
    table : "L L : - : L ,\
             L H : - : H ,\
             H - : - : N ";
  }
  pin (int_GATE) {
    direction : internal;
    internal_node : "int_GATE";
  }
  pin (CLK) {
    direction : input;
    clock : true;
    clock_gate_clock_pin : true;
  }
  pin (GATE) {
    direction : input;
    clock_gate_enable_pin : true;
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
    }
  }
  pin (GCLK) {
    direction : output;
    clock_gate_out_pin : true;
    state_function : "CLK * int_GATE";
    timing () {
      related_pin : "CLK";
      timing_type : combinational;
      timing_sense : positive_unate;
    }
  }
}
