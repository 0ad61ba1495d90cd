/* Liberty skeleton of sg13g2_sdfbbp_1 (zerooffset-arcdelay, architecture §6.5): a
   flip-flop on CLK rising with a scan mux (SCE selects SCD over D) and active-low asynchronous
   clear RESET_B and preset SET_B. Kit ports: Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS. Pins,
   functions, the ff group and arcs only; the writer fills area, pg_pins, capacitance and the
   tables.
   clear_preset_var1 / var2: with RESET_B and SET_B both low, the kit's subcircuit (mos_tt,
   25 C, 1.2 V, ngspice) holds Q at 1.2 V and Q_N at 0 V, at either CLK and D level, so IQ is
   H and IQN is L; released one at a time, the pin still low decides (RESET_B first: Q stays at
   1.2 V; SET_B first: Q falls to 0 V). Test FlipFlopSpice.BothAsyncAssertedIsWhatTheSkeletonSays
   simulates it.
   Constraints are to CLK rising, with RESET_B and SET_B high, since a data pin changes the
   stored value only there. D's are measured with SCE low, SCD's with SCE high, and SCE's where
   it changes the stored value: D high with SCD low, and D low with SCD high, two timing groups
   kept apart by their when (§6.3). RESET_B and SET_B have recovery and removal on their
   release (rising) and a low min_pulse_width; CLK has a high and a low min_pulse_width. */
cell (sg13g2_sdfbbp_1) {
  ff (IQ, IQN) {
    clocked_on : "CLK";
    next_state : "(D&!SCE)|(SCD&SCE)";
    clear : "!RESET_B";
    preset : "!SET_B";
    clear_preset_var1 : H;
    clear_preset_var2 : L;
  }
  pin (CLK) {
    direction : input;
    clock : true;
    timing () {
      related_pin : "CLK";
      timing_type : min_pulse_width;
    }
  }
  pin (D) {
    direction : input;
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      when : "!SCE&RESET_B&SET_B";
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      when : "!SCE&RESET_B&SET_B";
    }
  }
  pin (SCD) {
    direction : input;
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      when : "SCE&RESET_B&SET_B";
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      when : "SCE&RESET_B&SET_B";
    }
  }
  pin (SCE) {
    direction : input;
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      when : "D&!SCD&RESET_B&SET_B";
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      when : "!D&SCD&RESET_B&SET_B";
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      when : "D&!SCD&RESET_B&SET_B";
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      when : "!D&SCD&RESET_B&SET_B";
    }
  }
  pin (RESET_B) {
    direction : input;
    timing () {
      related_pin : "CLK";
      timing_type : recovery_rising;
    }
    timing () {
      related_pin : "CLK";
      timing_type : removal_rising;
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : min_pulse_width;
    }
  }
  pin (SET_B) {
    direction : input;
    timing () {
      related_pin : "CLK";
      timing_type : recovery_rising;
    }
    timing () {
      related_pin : "CLK";
      timing_type : removal_rising;
    }
    timing () {
      related_pin : "SET_B";
      timing_type : min_pulse_width;
    }
  }
  pin (Q) {
    direction : output;
    function : "IQ";
    timing () {
      related_pin : "CLK";
      timing_type : rising_edge;
      timing_sense : non_unate;
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : clear;
      timing_sense : positive_unate;
    }
    timing () {
      related_pin : "SET_B";
      timing_type : preset;
      timing_sense : negative_unate;
    }
  }
  pin (Q_N) {
    direction : output;
    function : "IQN";
    timing () {
      related_pin : "CLK";
      timing_type : rising_edge;
      timing_sense : non_unate;
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : preset;
      timing_sense : negative_unate;
    }
    timing () {
      related_pin : "SET_B";
      timing_type : clear;
      timing_sense : positive_unate;
    }
  }
}
