/* one cell of each state group beside a combinational inverter */
library (nokit_sequential) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05");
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
        cell_rise (slew_by_load) {
          values ("0.05, 0.12", "0.08, 0.17");
        }
        cell_fall (slew_by_load) {
          values ("0.04, 0.10", "0.07, 0.15");
        }
        rise_transition (slew_by_load) {
          values ("0.03, 0.11", "0.06, 0.14");
        }
        fall_transition (slew_by_load) {
          values ("0.02, 0.09", "0.05, 0.12");
        }
      }
    }
  }
  cell (nokit_dff) {
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (slew_by_load) {
          values ("0.25, 0.32", "0.28, 0.37");
        }
        cell_fall (slew_by_load) {
          values ("0.24, 0.30", "0.27, 0.35");
        }
        rise_transition (slew_by_load) {
          values ("0.03, 0.11", "0.06, 0.14");
        }
        fall_transition (slew_by_load) {
          values ("0.02, 0.09", "0.05, 0.12");
        }
      }
    }
  }
  cell (nokit_latch) {
    latch ("IQ","IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
  cell (nokit_gate) {
    statetable ("CLK GATE","M0") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GCLK) {
      direction : output;
      function : "CLK&M0";
    }
  }
}
