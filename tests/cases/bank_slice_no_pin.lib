/* a broken slice library cut down to what char/bank.tcl reads, for tests/bank.test */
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
      when : "!D&!OE";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "OE";
    }
  }
}
