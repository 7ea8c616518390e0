/* tables for the interpolation tests; every corner of every interval differs */
library (nokit_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.05");
    index_2 ("0.1, 0.2, 0.4");
  }
  lu_table_template (slew_only) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2, 0.4");
  }
  lu_table_template (load_only) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.05");
  }
  cell (nokit_tables) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ("0.10, 0.16, 0.31", \
                  "0.13, 0.21, 0.38", \
                  "0.19, 0.30, 0.52");
        }
        cell_fall (load_by_slew) {
          values ("0.10, 0.13, 0.19", \
                  "0.16, 0.21, 0.30", \
                  "0.31, 0.38, 0.52");
        }
        rise_transition (slew_only) {
          values ("0.05, 0.09, 0.20");
        }
        fall_transition (load_only) {
          values ("0.04, 0.07, 0.16");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.042");
        }
        cell_fall (slew_by_load) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
