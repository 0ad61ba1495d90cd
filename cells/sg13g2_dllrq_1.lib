/* Liberty skeleton of sg13g2_dllrq_1 (zerooffset-arcdelay, architecture §6.5): a negative
   latch, transparent while GATE_N is low, with an active-low clear RESET_B. Kit ports:
   Q D GATE_N RESET_B VDD VSS. Pins, functions, the latch group and arcs only; the writer
   fills area, pg_pins, capacitance and the tables. Constraints are to GATE_N rising, the
   closing edge; D's are measured with RESET_B high, where D can change the stored value (§6.3);
   RESET_B's recovery and removal are on its release (rising); the min_pulse_width groups are
   GATE_N's low (open) pulse and RESET_B's low (clear) pulse. */
cell (sg13g2_dllrq_1) {
  latch (IQ, IQN) {
    enable : "!GATE_N";
    data_in : "D";
    clear : "!RESET_B";
  }
  pin (D) {
    direction : input;
    timing () {
      related_pin : "GATE_N";
      timing_type : setup_rising;
      when : "RESET_B";
    }
    timing () {
      related_pin : "GATE_N";
      timing_type : hold_rising;
      when : "RESET_B";
    }
  }
  pin (GATE_N) {
    direction : input;
    clock : true;
    timing () {
      related_pin : "GATE_N";
      timing_type : min_pulse_width;
    }
  }
  pin (RESET_B) {
    direction : input;
    timing () {
      related_pin : "GATE_N";
      timing_type : recovery_rising;
    }
    timing () {
      related_pin : "GATE_N";
      timing_type : removal_rising;
    }
    timing () {
      related_pin : "RESET_B";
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
      related_pin : "GATE_N";
      timing_type : falling_edge;
      timing_sense : non_unate;
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : clear;
      timing_sense : positive_unate;
    }
  }
}
