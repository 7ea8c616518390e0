library (nokit_faults) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, picofarad);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (nokit_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
