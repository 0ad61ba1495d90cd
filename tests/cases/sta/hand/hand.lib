/*
 Written by hand for the calculator's tests (tests/unit/test_sta_timing.cpp); not characterised.
 Our own numbers, so that the hand calculations do not move when the project's libraries are
 characterised again. Every 2 x 2 cell of every table has four different corners.
*/
library (hand) {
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.004, 0.012");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (hand_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.010, 0.020, 0.045", \
                 "0.016, 0.027, 0.053", \
                 "0.031, 0.044, 0.074");
        }
        rise_transition (delay_3x3) {
          values ("0.012, 0.028, 0.070", \
                 "0.020, 0.034, 0.076", \
                 "0.046, 0.058, 0.095");
        }
        cell_fall (delay_3x3) {
          values ("0.008, 0.016, 0.036", \
                 "0.013, 0.022, 0.043", \
                 "0.027, 0.037, 0.061");
        }
        fall_transition (delay_3x3) {
          values ("0.009, 0.021, 0.052", \
                 "0.016, 0.026, 0.057", \
                 "0.038, 0.047, 0.074");
        }
      }
    }
  }
  cell (hand_nand2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.014, 0.026, 0.055", \
                 "0.021, 0.034, 0.064", \
                 "0.039, 0.054, 0.088");
        }
        rise_transition (delay_3x3) {
          values ("0.016, 0.036, 0.088", \
                 "0.024, 0.043, 0.094", \
                 "0.052, 0.068, 0.112");
        }
        cell_fall (delay_3x3) {
          values ("0.011, 0.021, 0.046", \
                 "0.017, 0.028, 0.054", \
                 "0.033, 0.045, 0.074");
        }
        fall_transition (delay_3x3) {
          values ("0.012, 0.027, 0.066", \
                 "0.019, 0.032, 0.071", \
                 "0.044, 0.055, 0.089");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.012, 0.024, 0.052", \
                 "0.019, 0.032, 0.061", \
                 "0.036, 0.051, 0.084");
        }
        rise_transition (delay_3x3) {
          values ("0.022, 0.046, 0.104", \
                 "0.030, 0.052, 0.110", \
                 "0.060, 0.079, 0.128");
        }
        cell_fall (delay_3x3) {
          values ("0.010, 0.019, 0.043", \
                 "0.015, 0.026, 0.051", \
                 "0.030, 0.042, 0.070");
        }
        fall_transition (delay_3x3) {
          values ("0.017, 0.035, 0.080", \
                 "0.024, 0.040, 0.085", \
                 "0.050, 0.064, 0.103");
        }
      }
    }
  }
  cell (hand_dff) {
    area : 6;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.060, 0.052, 0.035", \
                 "0.071, 0.063, 0.047", \
                 "0.098, 0.091, 0.076");
        }
        fall_constraint (constraint_3x3) {
          values ("0.080, 0.070, 0.050", \
                 "0.092, 0.083, 0.064", \
                 "0.121, 0.113, 0.095");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.020, -0.012, 0.005", \
                 "-0.028, -0.019, -0.002", \
                 "-0.047, -0.039, -0.021");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.015, -0.006, 0.012", \
                 "-0.024, -0.014, 0.004", \
                 "-0.044, -0.035, -0.016");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.120, 0.132, 0.160", \
                 "0.128, 0.141, 0.170", \
                 "0.150, 0.164, 0.195");
        }
        rise_transition (delay_3x3) {
          values ("0.014, 0.030, 0.072", \
                 "0.015, 0.031, 0.073", \
                 "0.018, 0.034, 0.077");
        }
        cell_fall (delay_3x3) {
          values ("0.105, 0.115, 0.138", \
                 "0.112, 0.123, 0.147", \
                 "0.131, 0.143, 0.169");
        }
        fall_transition (delay_3x3) {
          values ("0.011, 0.024, 0.058", \
                 "0.012, 0.025, 0.059", \
                 "0.015, 0.028, 0.063");
        }
      }
    }
  }
}
