library (nokit) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  cell (nokit_inv_1) {
    area : 1.25;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
  cell ("nokit_nand2_1") {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
    }
  }
}
