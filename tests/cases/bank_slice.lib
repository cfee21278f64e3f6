/* a slice library cut down to what char/bank.tcl reads, for tests/bank.test */
library (ebtaper_slice_typ_3p30V_25C) {
  time_unit : "1ns";
  lu_table_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.06, 0.35");
  }
  cell (ebtaper_slice) {
    area : 652.8000;
    cell_footprint : "slice";
    cell_leakage_power : 19.5;
    leakage_power () {
      value : 12.0;
      when : "!D";
    }
    leakage_power () {
      value : 14.0;
      when : "D&PGATE";
    }
    leakage_power () {
      value : 20.0;
      when : "D&!PGATE";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "OE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.013;
      internal_power () {
        when : "PGATE";
        rise_power (passive_2) {
          index_1 ("0.06, 0.35");
          values ("-0.061, -0.062");
        }
        fall_power (passive_2) {
          index_1 ("0.06, 0.35");
          values ("0.064, 0.065");
        }
      }
    }
    pin (OE) {
      direction : input;
      capacitance : 0.01;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.01;
    }
    pin (PGATE) {
      direction : output;
      function : "!(D&IQ)";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
      }
    }
  }
}
