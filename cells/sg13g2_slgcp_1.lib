/* Liberty skeleton of sg13g2_slgcp_1 (zerooffset-arcdelay, architecture §6.5): an integrated
   clock gate with a test enable ahead of its latch. Kit ports: GCLK CLK GATE SCE VDD VSS. The
   enable latch int_GATE takes GATE | SCE while CLK is low and holds while CLK is high;
   GCLK = CLK * int_GATE. The statetable is the one place that states the latch's transparent
   level: the constraint benches read it from there (src/char/icg.cpp). GATE's setup and hold are
   to CLK rising when "!SCE", SCE's when "!GATE": in the other states the pin does not change the
   latch's next value (§6.3). CLK's min_pulse_width: rise_constraint is its high pulse (passed to
   GCLK), fall_constraint its low pulse (the enable latch open). Pins, functions, the statetable
   and arcs only; the writer fills area, pg_pins, capacitance and the tables. */
cell (sg13g2_slgcp_1) {
  clock_gating_integrated_cell : "latch_posedge_precontrol";
  statetable ("CLK GATE SCE", "int_GATE") {
    table : "L L L : - : L ,\
             L H - : - : H ,\
             L - H : - : H ,\
             H - - : - : N ";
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
      when : "!SCE";
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      when : "!SCE";
    }
  }
  pin (SCE) {
    direction : input;
    clock_gate_test_pin : true;
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      when : "!GATE";
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      when : "!GATE";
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
