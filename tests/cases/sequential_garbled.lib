/* State groups that sequential_logic must refuse, one cell each, and one flop that it reads */
library (garbled) {
  cell (good_flop) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (one_variable) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (no_next_state) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
    }
  }
  cell (empty_value) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : ;
      next_state : "D";
    }
  }
  cell (complex_attribute) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on ("CLK");
      next_state : "D";
    }
  }
  cell (latch_with_a_clock) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ,IQN) {
      enable : "G";
      data_in : "D";
      clocked_on : "G";
    }
  }
  cell (two_state_groups) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    latch (IL,ILN) {
      enable : "G";
      data_in : "D";
    }
  }
  cell (nested_group) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      pin (X) {
        direction : input;
      }
    }
  }
  cell (missing_colon) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK"
      next_state "D";
    }
  }
}
