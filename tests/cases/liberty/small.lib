/* nokit library for the reader tests,
   with a comment over two lines */
library (nokit_tt_1p80v_25c) {
  delay_model : table_lookup;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf);
  define (drive_strength, cell, string);
  // a line comment
  nom_voltage : 1.8
  nom_temperature : -40
  default_max_transition : 1.0e-3 ; /* trailing comment */
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, \
0.01, 0.1");
  }
  cell ("nokit_nand2_1") {
    area : 3.75;
    drive_strength : "1";
    leakage_power () {
      value : 0.0082791;
      when : A & !B;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("B") {
      direction : input
      capacitance : 1.5e-3
    }
    pin (Y) {
      direction : output;
      function : !(A & B);
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0123297, 0.02, -0.07", \
                  "1e-05, 0.5, -72.666");
        }
        cell_rise (scalar) {
          values ("1.5");
        }
      }
    }
  }
  cell (nokit_reg_4) {
    area : 20;
    bus (D) {
      bus_type : bus_4;
      pin (D[3:0]) {
        direction : input;
      }
    }
  }
}
