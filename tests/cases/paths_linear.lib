library (paths_linear) {
  comment : "Test case of isochron paths, small linear tables chosen for the test";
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
            "0.017, 0.617", \
            "0.512, 1.112" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.01, 0.91", \
            "0.208, 1.108" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.024, 0.324", \
            "0.321, 0.621" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0105, 0.4605", \
            "0.1095, 0.5595" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.002, 0.002);
      fall_capacitance : 0.004;
      fall_capacitance_range (0.004, 0.004);
    }
  }
  cell (sg13g2_nand2b_1) {
    area : 9.072;
    pin (Y) {
      direction : output;
      function : "!(!A_N*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0365, 0.7865", \
            "0.4325, 1.1825" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0117, 0.9717", \
            "0.2592, 1.2192" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0432, 0.4032", \
            "0.2412, 0.6012" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0121, 0.4921", \
            "0.1606, 0.6406" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0232, 0.6832", \
            "0.6172, 1.2772" \
          );
        }
        rise_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0129, 0.8829", \
            "0.3099, 1.1799" \
          );
        }
        cell_fall (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0296, 0.3596", \
            "0.3761, 0.7061" \
          );
        }
        fall_transition (linear_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.301");
          values ( \
            "0.0126, 0.4326", \
            "0.1314, 0.5514" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0015;
      rise_capacitance_range (0.0015, 0.0015);
      fall_capacitance : 0.0025;
      fall_capacitance_range (0.0025, 0.0025);
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.003, 0.003);
      fall_capacitance : 0.005;
      fall_capacitance_range (0.005, 0.005);
    }
  }
}
