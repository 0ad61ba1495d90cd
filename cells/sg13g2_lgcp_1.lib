/* Liberty skeleton of sg13g2_lgcp_1 (zerooffset-arcdelay, architecture §6.5): an integrated
   clock gate. Kit ports: GCLK CLK GATE VDD VSS. The enable latch int_GATE is transparent while
   CLK is low and holds while CLK is high; GCLK = CLK * int_GATE. The statetable is the one place
   that states the latch's transparent level: the constraint benches read it from there
   (src/char/icg.cpp). GATE's setup and hold are to CLK rising, the latch's closing edge.
   CLK's min_pulse_width: rise_constraint is its high pulse (passed to GCLK), fall_constraint
   its low pulse (the enable latch open). Pins, functions, the statetable and arcs only; the
   writer fills area, pg_pins, capacitance and the tables. */
cell (sg13g2_lgcp_1) {
  clock_gating_integrated_cell : "latch_posedge";
  statetable ("CLK GATE", "int_GATE") {
    table : "L L : - : L ,\
             L H : - : H ,\
             H - : - : N ";
  }
  pin (CLK) {
    direction : input;
    clock : true;
    clock_gate_clock_pin : true;
    timing () {
      related_pin : "CLK";
      timing_type : min_pulse_width;
    }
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
  pin (int_GATE) {
    direction : internal;
    internal_node : "int_GATE";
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
