library (nokit_read_clean) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (nokit_nand2) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.02, 0.05", "0.03, 0.06");
        }
        cell_fall (delay_2x2) {
          values ("0.015, 0.04", "0.025, 0.05");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.06", "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.05", "0.03, 0.07");
        }
      }
    }
  }
}
