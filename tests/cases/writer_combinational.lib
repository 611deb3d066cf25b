library (isochron_test) {
  comment : "written by a test";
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
  default_max_transition : 1;
  default_max_capacitance : 0.1;
  default_wire_load : "isochron_test_load";
  wire_load ("isochron_test_load") {
    resistance : 0;
    capacitance : 1;
    area : 0;
    slope : 4.75;
    fanout_length (1, 2.5);
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (delay_template_3x3_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.1, 2.4");
  }
  lu_table_template (delay_template_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1, 1");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (delay_template_3x3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.0055, 0.0145, 0.1045");
  }
  lu_table_template (delay_template_3x3_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.0051, 0.0141, 0.1041");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.002, 0.0022);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.0018, 0.002);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ( \
"0.02,0.03,0.04", \
"0.04,0.05,0.06", \
"0.06,0.07,0.08" \
          );
        }
        rise_transition (delay_template_3x3) {
          values ( \
"0.03,0.04,0.05", \
"0.06,0.07,0.08", \
"0.09,0.1,0.11" \
          );
        }
        cell_fall (delay_template_3x3) {
          values ( \
"0.015,0.025,0.035", \
"0.03,0.04,0.05", \
"0.045,0.055,0.065" \
          );
        }
        fall_transition (delay_template_3x3) {
          values ( \
"0.025,0.035,0.045", \
"0.05,0.06,0.07", \
"0.075,0.085,0.095" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_wide) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.002, 0.0022);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.0018, 0.002);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_2) {
          values ( \
"0.02,0.03,0.04", \
"0.04,0.05,0.06", \
"0.06,0.07,0.08" \
          );
        }
        rise_transition (delay_template_3x3_2) {
          values ( \
"0.03,0.04,0.05", \
"0.06,0.07,0.08", \
"0.09,0.1,0.11" \
          );
        }
        cell_fall (delay_template_3x3_2) {
          values ( \
"0.015,0.025,0.035", \
"0.03,0.04,0.05", \
"0.045,0.055,0.065" \
          );
        }
        fall_transition (delay_template_3x3_2) {
          values ( \
"0.025,0.035,0.045", \
"0.05,0.06,0.07", \
"0.075,0.085,0.095" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.001995;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.001995, 0.002205);
      fall_capacitance : 0.00189;
      fall_capacitance_range (0.001785, 0.001995);
      max_transition : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002185;
      rise_capacitance : 0.0023;
      rise_capacitance_range (0.002185, 0.002415);
      fall_capacitance : 0.00207;
      fall_capacitance_range (0.001955, 0.002185);
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_3x3) {
          values ( \
"0.021,0.031,0.041", \
"0.042,0.052,0.062", \
"0.063,0.073,0.083" \
          );
        }
        rise_transition (delay_template_3x3) {
          values ( \
"0.024,0.034,0.044", \
"0.048,0.058,0.068", \
"0.072,0.082,0.092" \
          );
        }
        cell_fall (delay_template_3x3) {
          values ( \
"0.027,0.037,0.047", \
"0.054,0.064,0.074", \
"0.081,0.091,0.101" \
          );
        }
        fall_transition (delay_template_3x3) {
          values ( \
"0.03,0.04,0.05", \
"0.06,0.07,0.08", \
"0.09,0.1,0.11" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x2) {
          values ( \
"0.023,0.033", \
"0.046,0.056", \
"0.069,0.079", \
"0.092,0.102" \
          );
        }
        rise_transition (delay_template_4x2) {
          values ( \
"0.02629,0.03629", \
"0.05257,0.06257", \
"0.07886,0.08886", \
"0.1051,0.1151" \
          );
        }
        cell_fall (delay_template_4x2) {
          values ( \
"0.02957,0.03957", \
"0.05914,0.06914", \
"0.08871,0.09871", \
"0.1183,0.1283" \
          );
        }
        fall_transition (delay_template_4x2) {
          values ( \
"0.03286,0.04286", \
"0.06571,0.07571", \
"0.09857,0.1086", \
"0.1314,0.1414" \
          );
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 16.3296;
    pin (A) {
      direction : input;
      capacitance : 0.001995;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.001995, 0.002205);
      fall_capacitance : 0.00189;
      fall_capacitance_range (0.001785, 0.001995);
      max_transition : 1;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00304;
      rise_capacitance : 0.0032;
      rise_capacitance_range (0.00304, 0.00336);
      fall_capacitance : 0.00288;
      fall_capacitance_range (0.00272, 0.00304);
      max_transition : 1;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0043;
      rise_capacitance : 0.0045;
      rise_capacitance_range (0.0045, 0.0045);
      fall_capacitance : 0.0041;
      fall_capacitance_range (0.0041, 0.0041);
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_3) {
          values ( \
"0.027,0.037,0.047", \
"0.054,0.064,0.074", \
"0.081,0.091,0.101" \
          );
        }
        rise_transition (delay_template_3x3_3) {
          values ( \
"0.03086,0.04086,0.05086", \
"0.06171,0.07171,0.08171", \
"0.09257,0.1026,0.1126" \
          );
        }
        cell_fall (delay_template_3x3_4) {
          values ( \
"0.03471,0.04471,0.05471", \
"0.06943,0.07943,0.08943", \
"0.1041,0.1141,0.1241" \
          );
        }
        fall_transition (delay_template_3x3_4) {
          values ( \
"0.03857,0.04857,0.05857", \
"0.07714,0.08714,0.09714", \
"0.1157,0.1257,0.1357" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x3_3) {
          values ( \
"0.031,0.041,0.051", \
"0.062,0.072,0.082", \
"0.093,0.103,0.113" \
          );
        }
        rise_transition (delay_template_3x3_3) {
          values ( \
"0.03543,0.04543,0.05543", \
"0.07086,0.08086,0.09086", \
"0.1063,0.1163,0.1263" \
          );
        }
        cell_fall (delay_template_3x3_4) {
          values ( \
"0.03986,0.04986,0.05986", \
"0.07971,0.08971,0.09971", \
"0.1196,0.1296,0.1396" \
          );
        }
        fall_transition (delay_template_3x3_4) {
          values ( \
"0.04429,0.05429,0.06429", \
"0.08857,0.09857,0.1086", \
"0.1329,0.1429,0.1529" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_3x3_3) {
          values ( \
"0.041,0.051,0.061", \
"0.082,0.092,0.102", \
"0.123,0.133,0.143" \
          );
        }
        rise_transition (delay_template_3x3_3) {
          values ( \
"0.043,0.053,0.063", \
"0.086,0.096,0.106", \
"0.129,0.139,0.149" \
          );
        }
      }
    }
  }
}
