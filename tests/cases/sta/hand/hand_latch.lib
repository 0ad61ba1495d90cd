/*
 Written by hand for the calculator's latch cases (tests/unit/test_sta_facts.cpp); not
 characterised. Every table is flat, so that each delay, slew and constraint is one number and
 the hand calculations stay short: buffers 100 ps rising and 120 ps falling, latch setup 50 ps
 for a rising D and 70 ps for a falling one, hold 20 and 25 ps, every slew 30 ps.
*/
library (hand_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("0.001, 0.012");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.2");
    index_2 ("0.01, 0.2");
  }
  cell (hand_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.120, 0.120", \
                 "0.120, 0.120");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
    }
  }
  /* Open while GATE is high: GATE->Q 150 ps, D->Q 100 ps. */
  cell (hand_latch) {
    area : 5;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("0.050, 0.050", \
                 "0.050, 0.050");
        }
        fall_constraint (constraint_2x2) {
          values ("0.070, 0.070", \
                 "0.070, 0.070");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.020", \
                 "0.020, 0.020");
        }
        fall_constraint (constraint_2x2) {
          values ("0.025, 0.025", \
                 "0.025, 0.025");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.150, 0.150", \
                 "0.150, 0.150");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.150, 0.150", \
                 "0.150, 0.150");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
    }
  }
  /* Open while GATE_N is low: GATE_N->Q 150 ps, D->Q 100 ps. */
  cell (hand_latch_n) {
    area : 5;
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.050, 0.050", \
                 "0.050, 0.050");
        }
        fall_constraint (constraint_2x2) {
          values ("0.070, 0.070", \
                 "0.070, 0.070");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.020", \
                 "0.020, 0.020");
        }
        fall_constraint (constraint_2x2) {
          values ("0.025, 0.025", \
                 "0.025, 0.025");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.150, 0.150", \
                 "0.150, 0.150");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.150, 0.150", \
                 "0.150, 0.150");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
    }
  }
  /* Open while GATE_N is low: GATE_N->Q 100 ps, D->Q 150 ps. */
  cell (hand_latch_n_slow_d) {
    area : 5;
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.050, 0.050", \
                 "0.050, 0.050");
        }
        fall_constraint (constraint_2x2) {
          values ("0.070, 0.070", \
                 "0.070, 0.070");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.020, 0.020", \
                 "0.020, 0.020");
        }
        fall_constraint (constraint_2x2) {
          values ("0.025, 0.025", \
                 "0.025, 0.025");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.150, 0.150", \
                 "0.150, 0.150");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.150, 0.150", \
                 "0.150, 0.150");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.100, 0.100", \
                 "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          values ("0.030, 0.030", \
                 "0.030, 0.030");
        }
      }
    }
  }
}
