/* Truncated case: the file ends inside a table of arc A->Y */
library (case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (case_nand2) {
    area : 8.5;
    cell_leakage_power : 12.5;
    leakage_power () {
      value : 10.1;
      when : "!A&!B";
    }
    // the same states as the inputs' order, written the other way round
    leakage_power () {
      value : 11.2;
      when : "B&!A";
    }
    leakage_power () {
      value : 12.3;
      when : "(A * !B)";
    }
    leakage_power () {
      value : 16.4;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0039;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0042;
      rise_capacitance : 0.0043;
      fall_capacitance : 0.0041;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.010, 0.030, 0.200", \
                  "0.040, 0.060, 0.230");
        }
        rise_transition (delay_2x3) {
          values ("0.015, 0.040, 0.300", \
                  "0.100, 0.1000001, 0.320");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.012, 0.035,