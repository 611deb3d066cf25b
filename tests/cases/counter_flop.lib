  /* Every number in this file is made up for tests; none comes from the kit or from ngspice. */
  lu_table_template (flop_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (flop_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.02, 0.2, 2");
  }
  cell (sg13g2_dfrbp_1) {
    area : 50;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flop_delay_3x3) {
          values ("0.2, 0.25, 0.6", "0.22, 0.27, 0.62", "0.3, 0.35, 0.7");
        }
        rise_transition (flop_delay_3x3) {
          values ("0.03, 0.08, 0.5", "0.04, 0.09, 0.51", "0.05, 0.1, 0.52");
        }
        cell_fall (flop_delay_3x3) {
          values ("0.18, 0.22, 0.5", "0.2, 0.24, 0.52", "0.28, 0.32, 0.6");
        }
        fall_transition (flop_delay_3x3) {
          values ("0.02, 0.06, 0.4", "0.03, 0.07, 0.41", "0.04, 0.08, 0.42");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (flop_delay_3x3) {
          values ("0.15, 0.19, 0.45", "0.17, 0.21, 0.47", "0.25, 0.29, 0.55");
        }
        fall_transition (flop_delay_3x3) {
          values ("0.02, 0.06, 0.4", "0.03, 0.07, 0.41", "0.04, 0.08, 0.42");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flop_delay_3x3) {
          values ("0.24, 0.29, 0.64", "0.26, 0.31, 0.66", "0.34, 0.39, 0.74");
        }
        rise_transition (flop_delay_3x3) {
          values ("0.03, 0.08, 0.5", "0.04, 0.09, 0.51", "0.05, 0.1, 0.52");
        }
        cell_fall (flop_delay_3x3) {
          values ("0.21, 0.25, 0.53", "0.23, 0.27, 0.55", "0.31, 0.35, 0.63");
        }
        fall_transition (flop_delay_3x3) {
          values ("0.02, 0.06, 0.4", "0.03, 0.07, 0.41", "0.04, 0.08, 0.42");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (flop_delay_3x3) {
          values ("0.19, 0.24, 0.58", "0.21, 0.26, 0.6", "0.29, 0.34, 0.68");
        }
        rise_transition (flop_delay_3x3) {
          values ("0.03, 0.08, 0.5", "0.04, 0.09, 0.51", "0.05, 0.1, 0.52");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0025;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0016;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (flop_constraint_3x3) {
          values ("0.08, 0.06, 0.02", "0.12, 0.1, 0.05", "0.4, 0.38, 0.3");
        }
        fall_constraint (flop_constraint_3x3) {
          values ("0.1, 0.08, 0.03", "0.15, 0.13, 0.07", "0.5, 0.48, 0.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (flop_constraint_3x3) {
          values ("-0.03, -0.01, 0.04", "-0.06, -0.04, 0.01", "-0.2, -0.18, -0.1");
        }
        fall_constraint (flop_constraint_3x3) {
          values ("-0.02, 0, 0.05", "-0.05, -0.03, 0.02", "-0.25, -0.22, -0.15");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0019;
      max_transition : 2.5074;
    }
  }
