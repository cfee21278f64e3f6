/* ebtaper_bank2_slow_3p00V_25C: written by char/bank.tcl from the slice's library for 2 slices; do not edit */
library (ebtaper_bank2_slow_3p00V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_max_transition : 3.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.0;
  operating_conditions (slow_3p00V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.0;
  }
  default_operating_conditions : slow_3p00V_25C;
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.35");
    index_2 ("0.35");
  }
  lu_table_template (pulse_1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.35");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.06, 0.35, 1.5");
  }
  lu_table_template (slice_delay_7x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
    index_2 ("0.14, 0.42, 0.84");
  }
  power_lut_template (slice_energy_7x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
    index_2 ("0.14, 0.42, 0.84");
  }
  lu_table_template (slice_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.35, 1.5");
    index_2 ("0.14, 0.42, 0.84");
  }
  power_lut_template (slice_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.35, 1.5");
    index_2 ("0.14, 0.42, 0.84");
  }
  type (bus2) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell (ebtaper_bank2) {
    area : 1313.4336;
    cell_leakage_power : 4.80566;
    leakage_power () {
      value : 4.57234;
      when : "!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.49465;
      when : "D[0]&OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.47295;
      when : "D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.50839;
      when : "!D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.48175;
      when : "!D[0]&OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.51905;
      when : "!D[0]&!OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.48894;
      when : "D[0]&!OE[0]&!GATE[0]&RESET_B[0]&!PGATE[0]&!NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.62888;
      when : "D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.66077;
      when : "!D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.62671;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.54902;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.52732;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.56276;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.53612;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 4.57342;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 5.54331;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]";
    }
    leakage_power () {
      value : 4.68325;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.71514;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.68108;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&GATE[1]&!RESET_B[1]";
    }
    latch_bank (IQ, IQN, 2) {
      enable : "GATE";
      data_in : "OE";
      clear : "!RESET_B";
    }
    bus (D) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.0131855;
      rise_capacitance : 0.0131452;
      fall_capacitance : 0.0132259;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0519795, -0.051897, -0.0519687");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0543855, 0.0542409, 0.0543141");
        }
      }
    }
    bus (OE) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00569097;
      rise_capacitance : 0.0057432;
      fall_capacitance : 0.00563873;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.00476073" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.161336" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.00423176" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.160807" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0240577, -0.0240297, -0.0241074");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0244459, 0.0241369, 0.0241936");
        }
      }
    }
    bus (GATE) {
      bus_type : bus2;
      direction : input;
      clock : true;
      capacitance : 0.00582878;
      rise_capacitance : 0.00583007;
      fall_capacitance : 0.0058275;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.260518" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0656922, 0.0766935, 0.142501");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.106152, 0.115946, 0.179003");
        }
      }
    }
    bus (RESET_B) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00494378;
      rise_capacitance : 0.00493683;
      fall_capacitance : 0.00495073;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.00052897" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.471577" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0168068, -0.016794, -0.0167672");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0169251, 0.0168458, 0.0168221");
        }
      }
    }
    bus (PGATE) {
      bus_type : bus2;
      direction : output;
      function : "!(D&IQ)";
      max_capacitance : 0.84;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.432937, 0.540705, 0.693911", \
            "0.443701, 0.55146, 0.704659", \
            "0.472358, 0.580091, 0.733227", \
            "0.539179, 0.6469, 0.800005", \
            "0.648311, 0.756088, 0.909114", \
            "0.802125, 0.909884, 1.06277", \
            "1.1071, 1.2156, 1.36823" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108483, 0.244092, 0.458815", \
            "0.108581, 0.244116, 0.458818", \
            "0.109382, 0.244318, 0.458873", \
            "0.10944, 0.244329, 0.458856", \
            "0.110221, 0.244687, 0.458912", \
            "0.111628, 0.245238, 0.459058", \
            "0.11632, 0.247501, 0.45978" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.438502, 0.548857, 0.700359", \
            "0.447452, 0.557805, 0.709301", \
            "0.470956, 0.581351, 0.732801", \
            "0.524624, 0.634976, 0.786406", \
            "0.600505, 0.710854, 0.862266", \
            "0.691228, 0.801627, 0.952939", \
            "0.825954, 0.936976, 1.08822" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107363, 0.22687, 0.415768", \
            "0.107447, 0.226899, 0.415778", \
            "0.108043, 0.227117, 0.415868", \
            "0.108158, 0.227215, 0.415891", \
            "0.109023, 0.227713, 0.416184", \
            "0.110291, 0.228559, 0.416486", \
            "0.114981, 0.231277, 0.417912" \
          );
        }
      }
      timing () {
        related_pin : "OE";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.855687, 0.963128, 1.11584", \
            "0.90476, 1.01219, 1.16485", \
            "1.11022, 1.21766, 1.37031" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108513, 0.243634, 0.457762", \
            "0.109392, 0.243867, 0.457824", \
            "0.109302, 0.243793, 0.457821" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.779751, 0.889768, 1.04079", \
            "0.826861, 0.936888, 1.08787", \
            "0.93917, 1.04922, 1.2002" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107417, 0.22657, 0.414947", \
            "0.108128, 0.226797, 0.415027", \
            "0.108134, 0.226826, 0.415028" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.90515, 1.01259, 1.16531", \
            "0.977324, 1.08476, 1.23741", \
            "1.10767, 1.21511, 1.36775" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.10854, 0.243644, 0.457762", \
            "0.109273, 0.243844, 0.457809", \
            "0.109118, 0.243863, 0.457822" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.911657, 1.02167, 1.17269", \
            "0.98482, 1.09486, 1.24584", \
            "1.10517, 1.21519, 1.36617" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107412, 0.226569, 0.414947", \
            "0.107972, 0.22682, 0.415008", \
            "0.108127, 0.226783, 0.415027" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.866627, 0.974071, 1.12678", \
            "0.96884, 1.07627, 1.22892", \
            "1.32477, 1.43223, 1.58487" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108533, 0.243642, 0.457757", \
            "0.109125, 0.243806, 0.457789", \
            "0.109336, 0.24384, 0.457801" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.79014, 0.900154, 1.05117", \
            "0.815575, 0.92561, 1.07658", \
            "0.840834, 0.950887, 1.10186" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107441, 0.226572, 0.414947", \
            "0.108042, 0.226802, 0.415017", \
            "0.108019, 0.226847, 0.415017" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.586152, 0.585225, 0.58878", \
            "0.584553, 0.58359, 0.587115", \
            "0.58495, 0.58392, 0.58746", \
            "0.593488, 0.592095, 0.595305", \
            "0.624004, 0.61992, 0.62235", \
            "0.686535, 0.6789, 0.679665", \
            "0.859605, 0.84399, 0.84051" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.505264, 0.50397, 0.506524", \
            "0.503931, 0.502591, 0.505117", \
            "0.504526, 0.502833, 0.50515", \
            "0.5137, 0.511453, 0.51369", \
            "0.544741, 0.5403, 0.541806", \
            "0.607543, 0.599611, 0.59974", \
            "0.779794, 0.763969, 0.760345" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.910683, 0.90657, 0.90948", \
            "0.916851, 0.91284, 0.91599", \
            "0.982326, 0.97788, 0.98142" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.909027, 0.902043, 0.902934", \
            "0.916206, 0.908817, 0.909504", \
            "0.978777, 0.971382, 0.971982" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.935229, 0.93114, 0.93384", \
            "0.946119, 0.94212, 0.94509", \
            "1.0159, 1.01142, 1.01502" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.984861, 0.977868, 0.978696", \
            "0.996633, 0.989085, 0.98964", \
            "1.0637, 1.0563, 1.05685" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.933165, 0.92904, 0.93192", \
            "0.938853, 0.93486, 0.93807", \
            "0.996465, 0.99297, 0.99648" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.914574, 0.907584, 0.909129", \
            "0.919074, 0.911706, 0.912684", \
            "0.969087, 0.96168, 0.962313" \
          );
        }
      }
    }
    bus (NGATE) {
      bus_type : bus2;
      direction : output;
      function : "!D&IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.379267, 0.454913, 0.563892", \
            "0.388976, 0.464609, 0.573574", \
            "0.415031, 0.490633, 0.599516", \
            "0.477444, 0.552987, 0.661848", \
            "0.577731, 0.653323, 0.762146", \
            "0.715717, 0.791468, 0.900153", \
            "0.977828, 1.05451, 1.16299" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0778768, 0.175066, 0.328526", \
            "0.0780348, 0.175097, 0.328539", \
            "0.0788437, 0.175385, 0.328619", \
            "0.0791738, 0.175399, 0.3286", \
            "0.0802197, 0.175855, 0.328784", \
            "0.0816336, 0.176543, 0.329091", \
            "0.0865484, 0.178979, 0.330054" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.351076, 0.427533, 0.535033", \
            "0.360239, 0.436688, 0.544177", \
            "0.384939, 0.461384, 0.5688", \
            "0.444741, 0.521175, 0.628582", \
            "0.53652, 0.613088, 0.720502", \
            "0.650349, 0.727261, 0.834746", \
            "0.836659, 0.914518, 1.02216" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0724686, 0.159186, 0.295368", \
            "0.0725756, 0.159228, 0.295384", \
            "0.0734881, 0.159576, 0.295483", \
            "0.0736675, 0.159556, 0.295472", \
            "0.0751012, 0.160334, 0.295807", \
            "0.0774649, 0.161701, 0.296486", \
            "0.0825439, 0.164624, 0.298206" \
          );
        }
      }
      timing () {
        related_pin : "OE";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.80962, 0.884851, 0.993133", \
            "0.857586, 0.932764, 1.04096", \
            "0.971077, 1.04628, 1.15448" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0775414, 0.17367, 0.32576", \
            "0.0785128, 0.173909, 0.325832", \
            "0.0783514, 0.173974, 0.325853" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.87452, 0.950661, 1.05755", \
            "0.923767, 0.999916, 1.10672", \
            "1.12889, 1.20502, 1.31184" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0724935, 0.158308, 0.293289", \
            "0.0733503, 0.158631, 0.293394", \
            "0.0732884, 0.158607, 0.293393" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.94281, 1.01805, 1.12633", \
            "1.01628, 1.09146, 1.19965", \
            "1.13659, 1.21178, 1.31997" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0775158, 0.173662, 0.325764", \
            "0.078461, 0.173921, 0.325826", \
            "0.0784461, 0.173982, 0.325817" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.923978, 1.00012, 1.107", \
            "0.996335, 1.07247, 1.17928", \
            "1.12667, 1.2028, 1.30962" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0724505, 0.158305, 0.293284", \
            "0.0734852, 0.158544, 0.293355", \
            "0.0734541, 0.158535, 0.293376" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.820711, 0.895942, 1.00422", \
            "0.846453, 0.921658, 1.02985", \
            "0.87242, 0.947605, 1.05581" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0775461, 0.17367, 0.325765", \
            "0.0783714, 0.173907, 0.325833", \
            "0.0785672, 0.173978, 0.325852" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.884517, 0.960655, 1.06754", \
            "0.986916, 1.06305, 1.16986", \
            "1.34207, 1.41821, 1.52502" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0724481, 0.158302, 0.293287", \
            "0.0734883, 0.158533, 0.293354", \
            "0.0733296, 0.158627, 0.293393" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.586152, 0.585225, 0.58878", \
            "0.584553, 0.58359, 0.587115", \
            "0.58495, 0.58392, 0.58746", \
            "0.593488, 0.592095, 0.595305", \
            "0.624004, 0.61992, 0.62235", \
            "0.686535, 0.6789, 0.679665", \
            "0.859605, 0.84399, 0.84051" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.505264, 0.50397, 0.506524", \
            "0.503931, 0.502591, 0.505117", \
            "0.504526, 0.502833, 0.50515", \
            "0.5137, 0.511453, 0.51369", \
            "0.544741, 0.5403, 0.541806", \
            "0.607543, 0.599611, 0.59974", \
            "0.779794, 0.763969, 0.760345" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.643041, 0.645249, 0.64905", \
            "0.650511, 0.65265, 0.65634", \
            "0.71307, 0.715155, 0.71898" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.635862, 0.639903, 0.643836", \
            "0.641796, 0.645543, 0.649269", \
            "0.706752, 0.710241, 0.714021" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.71934, 0.721545, 0.72531", \
            "0.731118, 0.733305, 0.73701", \
            "0.798423, 0.800181, 0.80394" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.660624, 0.664665, 0.668586", \
            "0.671454, 0.675084, 0.678873", \
            "0.740898, 0.744381, 0.748146" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.648324, 0.650532, 0.6543", \
            "0.65295, 0.655056, 0.65871", \
            "0.702474, 0.704439, 0.70818" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.657873, 0.661917, 0.665943", \
            "0.663576, 0.667089, 0.670935", \
            "0.720888, 0.724458, 0.728265" \
          );
        }
      }
    }
  }
}
