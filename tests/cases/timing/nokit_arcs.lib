/* cells for the arc selection and pin slew tests; each timing group has its own values */
library (nokit_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_only) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell (nokit_xor2) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (scalar) { values ("0.011"); }
        cell_fall (scalar) { values ("0.012"); }
        rise_transition (scalar) { values ("0.101"); }
        fall_transition (scalar) { values ("0.102"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (scalar) { values ("0.013"); }
        cell_fall (scalar) { values ("0.014"); }
        rise_transition (scalar) { values ("0.103"); }
        fall_transition (scalar) { values ("0.104"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.015"); }
        cell_fall (scalar) { values ("0.016"); }
        rise_transition (scalar) { values ("0.105"); }
        fall_transition (scalar) { values ("0.106"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.017"); }
        cell_fall (scalar) { values ("0.018"); }
        rise_transition (scalar) { values ("0.107"); }
        fall_transition (scalar) { values ("0.108"); }
      }
    }
  }
  cell (nokit_xnor2) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.021"); }
        cell_fall (scalar) { values ("0.022"); }
        rise_transition (scalar) { values ("0.121"); }
        fall_transition (scalar) { values ("0.122"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.023"); }
        cell_fall (scalar) { values ("0.024"); }
        rise_transition (scalar) { values ("0.123"); }
        fall_transition (scalar) { values ("0.124"); }
      }
    }
  }
  cell (nokit_xnor2_swapped) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.023"); }
        cell_fall (scalar) { values ("0.024"); }
        rise_transition (scalar) { values ("0.123"); }
        fall_transition (scalar) { values ("0.124"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.021"); }
        cell_fall (scalar) { values ("0.022"); }
        rise_transition (scalar) { values ("0.121"); }
        fall_transition (scalar) { values ("0.122"); }
      }
    }
  }
  cell (nokit_mux2) {
    pin (A0) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        when : "!A1&!S";
        cell_rise (scalar) { values ("0.031"); }
        cell_fall (scalar) { values ("0.033"); }
        rise_transition (scalar) { values ("0.131"); }
        fall_transition (scalar) { values ("0.133"); }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        when : "!A1&!S";
        cell_rise (scalar) { values ("0.035"); }
        cell_fall (scalar) { values ("0.036"); }
        rise_transition (scalar) { values ("0.135"); }
        fall_transition (scalar) { values ("0.136"); }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.032"); }
        cell_fall (scalar) { values ("0.034"); }
        rise_transition (scalar) { values ("0.132"); }
        fall_transition (scalar) { values ("0.134"); }
      }
    }
  }
  cell (nokit_or2) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A|B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (scalar) { values ("0.041"); }
        cell_fall (scalar) { values ("0.042"); }
        rise_transition (scalar) { values ("0.141"); }
        fall_transition (scalar) { values ("0.142"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.043"); }
        cell_fall (scalar) { values ("0.044"); }
        rise_transition (scalar) { values ("0.143"); }
        fall_transition (scalar) { values ("0.144"); }
      }
    }
  }
  cell (nokit_and2) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (scalar) { values ("0.051"); }
        cell_fall (scalar) { values ("0.052"); }
        rise_transition (scalar) { values ("0.151"); }
        fall_transition (scalar) { values ("0.152"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B|0";
        cell_rise (scalar) { values ("0.053"); }
        cell_fall (scalar) { values ("0.054"); }
        rise_transition (scalar) { values ("0.153"); }
        fall_transition (scalar) { values ("0.154"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A&C";
        cell_rise (scalar) { values ("0.055"); }
        cell_fall (scalar) { values ("0.056"); }
        rise_transition (scalar) { values ("0.155"); }
        fall_transition (scalar) { values ("0.156"); }
      }
    }
  }
  cell (nokit_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.061"); }
        cell_fall (scalar) { values ("0.062"); }
        rise_transition (scalar) { values ("0.161"); }
        fall_transition (scalar) { values ("0.162"); }
      }
    }
  }
  cell (nokit_nand2) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (scalar) { values ("0.071"); }
        cell_fall (scalar) { values ("0.072"); }
        rise_transition (slew_only) { values ("0.05, 0.09, 0.20"); }
        fall_transition (slew_only) { values ("0.04, 0.06, 0.10"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.073"); }
        cell_fall (scalar) { values ("0.074"); }
        rise_transition (slew_only) { values ("0.06, 0.08, 0.18"); }
        fall_transition (slew_only) { values ("0.03, 0.05, 0.12"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (scalar) { values ("0.075"); }
        cell_fall (scalar) { values ("0.076"); }
        rise_transition (slew_only) { values ("0.07, 0.10, 0.15"); }
        fall_transition (slew_only) { values ("0.09, 0.08, 0.07"); }
      }
    }
  }
  cell (nokit_nand2_reversed) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (scalar) { values ("0.075"); }
        cell_fall (scalar) { values ("0.076"); }
        rise_transition (slew_only) { values ("0.07, 0.10, 0.15"); }
        fall_transition (slew_only) { values ("0.09, 0.08, 0.07"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.073"); }
        cell_fall (scalar) { values ("0.074"); }
        rise_transition (slew_only) { values ("0.06, 0.08, 0.18"); }
        fall_transition (slew_only) { values ("0.03, 0.05, 0.12"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (scalar) { values ("0.071"); }
        cell_fall (scalar) { values ("0.072"); }
        rise_transition (slew_only) { values ("0.05, 0.09, 0.20"); }
        fall_transition (slew_only) { values ("0.04, 0.06, 0.10"); }
      }
    }
  }
  cell (nokit_xnor2_states) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (scalar) { values ("0.085"); }
        cell_fall (scalar) { values ("0.086"); }
        rise_transition (scalar) { values ("0.02"); }
        fall_transition (scalar) { values ("0.021"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (scalar) { values ("0.087"); }
        cell_fall (scalar) { values ("0.088"); }
        rise_transition (scalar) { values ("0.021"); }
        fall_transition (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (scalar) { values ("0.081"); }
        cell_fall (scalar) { values ("0.082"); }
        rise_transition (slew_only) { values ("0.05, 0.10, 0.30"); }
        fall_transition (slew_only) { values ("0.06, 0.11, 0.25"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (scalar) { values ("0.083"); }
        cell_fall (scalar) { values ("0.084"); }
        rise_transition (slew_only) { values ("0.12, 0.13, 0.14"); }
        fall_transition (slew_only) { values ("0.09, 0.10, 0.11"); }
      }
    }
  }
  cell (nokit_xnor2_states_reversed) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (scalar) { values ("0.083"); }
        cell_fall (scalar) { values ("0.084"); }
        rise_transition (slew_only) { values ("0.12, 0.13, 0.14"); }
        fall_transition (slew_only) { values ("0.09, 0.10, 0.11"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (scalar) { values ("0.081"); }
        cell_fall (scalar) { values ("0.082"); }
        rise_transition (slew_only) { values ("0.05, 0.10, 0.30"); }
        fall_transition (slew_only) { values ("0.06, 0.11, 0.25"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (scalar) { values ("0.085"); }
        cell_fall (scalar) { values ("0.086"); }
        rise_transition (scalar) { values ("0.02"); }
        fall_transition (scalar) { values ("0.021"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (scalar) { values ("0.087"); }
        cell_fall (scalar) { values ("0.088"); }
        rise_transition (scalar) { values ("0.021"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }
}
