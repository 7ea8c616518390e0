/* header and index grids of the made-up kit nokit for the characterisation tests; the table
   values are placeholders, because only the index is read */
library (nokit_typical) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  default_operating_conditions : typical;
  operating_conditions (typical) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.17");
    index_2 ("0.001, 0.017");
  }
  cell (nokit_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (nokit_o21ai) {
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 | A2) & B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
