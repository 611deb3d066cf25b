library (paths_enable) {
  comment : "Test case of isochron paths, linear enable tables and the capacitance of a three-state output";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (linear_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.011, 0.011", \
            "0.011, 0.011" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.012, 0.012", \
            "0.012, 0.012" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.003, 0.003);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.003, 0.003);
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 14.5152;
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.005;
      rise_capacitance : 0.004;
      fall_capacitance : 0.006;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.151, 0.151", \
            "0.151, 0.151" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.152, 0.152", \
            "0.152, 0.152" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.903, 1.203", \
            "1.101, 1.401" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.953, 1.553", \
            "1.052, 1.652" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.907, 0.907", \
            "0.907, 0.907" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.908, 0.908", \
            "0.908, 0.908" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.003, 0.003);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.003, 0.003);
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.003, 0.003);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.003, 0.003);
    }
  }
}
