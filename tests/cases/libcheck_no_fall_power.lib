/* Gap case: the internal_power of arc B->Y of case_nand2 has no fall_power table */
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
          values ("0.012, 0.035, 0.250", \
                  "0.045, 0.070, 0.280");
        }
        fall_transition (delay_2x3) {
          values ("0.012, 0.030, 0.220", \
                  "0.090, 0.110, 0.250");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("0.011, 0.031, 0.201", \
                  "0.041, 0.061, 0.231");
        }
        rise_transition (delay_2x3) {
          values ("0.016, 0.041, 0.301", \
                  "0.101, 0.121, 0.321");
        }
        cell_fall (delay_2x3) {
          values ("0.013, 0.036, 0.251", \
                  "0.046, 0.071, 0.281");
        }
        fall_transition (delay_2x3) {
          values ("0.013, 0.031, 0.221", \
                  "0.091, 0.111, 0.251");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0021, 0.0020, 0.0019", \
                  "0.0030, 0.0026, 0.0022");
        }
        fall_power (power_2x3) {
          values ("0.0024, 0.0023, 0.0022", \
                  "0.0033, 0.0029, 0.0025");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x3) {
          values ("0.0022, 0.0021, 0.0020", \
                  "0.0031, 0.0027, 0.0023");
        }
      }
    }
  }
  cell (case_tap) {
    area : 1.5;
    dont_touch : true;
    dont_use : true;
  }
}
