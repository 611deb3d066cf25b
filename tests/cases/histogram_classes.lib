library (histogram_classes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (table_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (sg13g2_a221oi_1) {
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|(B1&B2)|C1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1&!B2&!C1";
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1&B2&!C1";
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (B2) {
      direction : input;
    }
    pin (C1) {
      direction : input;
    }
  }
  cell (sg13g2_xnor2_1) {
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.3");
          values ( \
            "0.02, 0.3", \
            "0.1, 0.5" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}
