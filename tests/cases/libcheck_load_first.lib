/* Sanity case: load as variable_1, so values grow down each column and fall along each row */
library (case_load_first) {
  lu_table_template (delay_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.02, 0.5");
  }
  cell (case_inv) {
    area : 5.0;
    cell_leakage_power : 1.0;
    leakage_power () {
      value : 0.8;
      when : "!A";
    }
    leakage_power () {
      value : 1.2;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("0.030, 0.020", \
                  "0.060, 0.050", \
                  "0.230, 0.220");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.0021");
        }
        fall_power (scalar) {
          values ("0.0024");
        }
      }
    }
  }
}
