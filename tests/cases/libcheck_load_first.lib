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
    }
  }
}
