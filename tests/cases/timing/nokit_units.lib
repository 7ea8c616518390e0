/* the cell_rise table of nokit_tables.lib in picoseconds and femtofarads */
library (nokit_units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200, 400");
    index_2 ("10, 20, 50");
  }
  cell (nokit_units) {
    pin (A) {
      direction : input;
      capacitance : 2;
      rise_capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ("100, 160, 310", "130, 210, 380", "190, 300, 520");
        }
      }
    }
  }
}
