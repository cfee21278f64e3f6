/* ebtaper_slice_typ_3p30V_25C: written by char/liberty.tcl (make lib) from the netlists of
   signoff extract; do not edit */
library (ebtaper_slice_typ_3p30V_25C) {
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
  nom_voltage : 3.3;
  operating_conditions (typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p30V_25C;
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
  cell (ebtaper_slice) {
    area : 652.8000;
    cell_footprint : "slice";
    cell_leakage_power : 19.0758;
    leakage_power () {
      value : 17.8076;
      when : "!D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.8164;
      when : "!D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.0431;
      when : "D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.0716;
      when : "D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.7729;
      when : "!D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.7027;
      when : "!D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.0511;
      when : "D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9866;
      when : "D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9285;
      when : "!D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 16.9034;
      when : "!D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 18.1182;
      when : "D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 26.3832;
      when : "D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 17.6429;
      when : "!D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 17.2626;
      when : "!D&!OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 17.7847;
      when : "!D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 16.9948;
      when : "!D&OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 17.9507;
      when : "D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 26.7561;
      when : "D&!OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    leakage_power () {
      value : 18.0918;
      when : "D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 26.4472;
      when : "D&OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "OE";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0130605;
      rise_capacitance : 0.0130137;
      fall_capacitance : 0.0131073;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.061714, -0.0617157, -0.0616791");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0648548, 0.0646997, 0.0647396");
        }
      }
    }
    pin (OE) {
      direction : input;
      capacitance : 0.00583777;
      rise_capacitance : 0.00588748;
      fall_capacitance : 0.00578806;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.00317382" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.129598" \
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
            "-0.00264485" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.129069" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0294912, -0.0294609, -0.0295101");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0300468, 0.0295569, 0.0295911");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00595476;
      rise_capacitance : 0.00595885;
      fall_capacitance : 0.00595067;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.221374" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0819838, 0.110549, 0.253509");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.131018, 0.157996, 0.298556");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00505973;
      rise_capacitance : 0.00505297;
      fall_capacitance : 0.00506648;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.00793455" \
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
            "0.00846352" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.402017" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.020452, -0.0204016, -0.0203692");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0205344, 0.020447, 0.0204188");
        }
      }
    }
    pin (PGATE) {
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
            "0.346082, 0.434142, 0.558512", \
            "0.357021, 0.445076, 0.569433", \
            "0.386225, 0.474248, 0.598545", \
            "0.450538, 0.538556, 0.662771", \
            "0.549171, 0.637163, 0.761235", \
            "0.688646, 0.776839, 0.900694", \
            "0.956896, 1.04659, 1.1705" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.090614, 0.199537, 0.372172", \
            "0.0907295, 0.199541, 0.372145", \
            "0.0915831, 0.199641, 0.372123", \
            "0.0917216, 0.199678, 0.371994", \
            "0.0926429, 0.199908, 0.371847", \
            "0.0945112, 0.200643, 0.371815", \
            "0.0999933, 0.203444, 0.372367" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.362636, 0.456664, 0.588365", \
            "0.370546, 0.464571, 0.596263", \
            "0.392808, 0.486894, 0.618509", \
            "0.441355, 0.535327, 0.666861", \
            "0.506735, 0.600577, 0.73194", \
            "0.586773, 0.680669, 0.811786", \
            "0.700651, 0.795412, 0.926388" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0918184, 0.198575, 0.368454", \
            "0.0919356, 0.198626, 0.368465", \
            "0.0927828, 0.198973, 0.368571", \
            "0.0929971, 0.199261, 0.36876", \
            "0.0941926, 0.200179, 0.369406", \
            "0.0966842, 0.201808, 0.370459", \
            "0.102686, 0.206603, 0.373654" \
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
            "0.670787, 0.756967, 0.878327", \
            "0.725188, 0.811373, 0.932656", \
            "0.926039, 1.01224, 1.13354" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0898228, 0.196645, 0.365936", \
            "0.0906536, 0.196958, 0.365999", \
            "0.0909161, 0.19692, 0.366028" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.63057, 0.722775, 0.851781", \
            "0.67252, 0.764768, 0.893712", \
            "0.767215, 0.859456, 0.988376" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0914856, 0.196619, 0.363764", \
            "0.0922647, 0.196942, 0.363863", \
            "0.0924722, 0.196915, 0.363864" \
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
            "0.71521, 0.801394, 0.922738", \
            "0.778817, 0.864981, 0.986263", \
            "0.889166, 0.975311, 1.09657" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0898263, 0.196643, 0.365936", \
            "0.0908237, 0.196896, 0.366011", \
            "0.0907934, 0.19689, 0.365971" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.735007, 0.827205, 0.956184", \
            "0.799434, 0.891674, 1.02059", \
            "0.900781, 0.993029, 1.12194" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0914701, 0.196611, 0.363765", \
            "0.0924267, 0.196885, 0.363848", \
            "0.092264, 0.196947, 0.363867" \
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
            "0.684399, 0.770584, 0.891945", \
            "0.788799, 0.874981, 0.996288", \
            "1.13979, 1.22597, 1.34727" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.08984, 0.196636, 0.365936", \
            "0.0909083, 0.196898, 0.366011", \
            "0.0908885, 0.196889, 0.36598" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.639527, 0.731712, 0.860689", \
            "0.654308, 0.746536, 0.875464", \
            "0.641705, 0.733946, 0.862867" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.091508, 0.196607, 0.363759", \
            "0.0923037, 0.196958, 0.363863", \
            "0.0923033, 0.196984, 0.363891" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.741873, 0.723904, 0.717667", \
            "0.740256, 0.722188, 0.715918", \
            "0.745024, 0.726693, 0.720373", \
            "0.772992, 0.753637, 0.746212", \
            "0.845542, 0.820446, 0.810034", \
            "0.986271, 0.953914, 0.9388", \
            "1.36133, 1.31236, 1.28672" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.642248, 0.625027, 0.619242", \
            "0.640933, 0.623634, 0.617803", \
            "0.645731, 0.627695, 0.621415", \
            "0.673898, 0.654108, 0.646795", \
            "0.745686, 0.721677, 0.711721", \
            "0.884902, 0.853791, 0.839507", \
            "1.25364, 1.2078, 1.18431" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.16833, 1.13975, 1.12777", \
            "1.19019, 1.16137, 1.14926", \
            "1.3424, 1.31366, 1.30086" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.15447, 1.12331, 1.10914", \
            "1.17708, 1.14524, 1.13054", \
            "1.32196, 1.2898, 1.27458" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.19862, 1.16998, 1.15754", \
            "1.23015, 1.20127, 1.18856", \
            "1.38328, 1.35442, 1.34122" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.24824, 1.21701, 1.20238", \
            "1.27922, 1.24735, 1.23217", \
            "1.42341, 1.39149, 1.37602" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.19984, 1.1712, 1.15903", \
            "1.21975, 1.19087, 1.17846", \
            "1.35583, 1.32561, 1.3134" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.16157, 1.13039, 1.1162", \
            "1.17744, 1.14557, 1.13088", \
            "1.29981, 1.26762, 1.25234" \
          );
        }
      }
    }
    pin (NGATE) {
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
            "0.295787, 0.35574, 0.441917", \
            "0.305359, 0.365288, 0.451442", \
            "0.331344, 0.391232, 0.477284", \
            "0.389537, 0.449348, 0.535341", \
            "0.475445, 0.535137, 0.62099", \
            "0.594617, 0.654396, 0.739937", \
            "0.809645, 0.870343, 0.955058" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0638024, 0.141276, 0.26367", \
            "0.0639208, 0.141326, 0.263684", \
            "0.0650957, 0.14174, 0.263809", \
            "0.0651618, 0.141806, 0.263878", \
            "0.0662092, 0.142137, 0.26418", \
            "0.0682058, 0.142972, 0.264605", \
            "0.0728059, 0.14478, 0.265367" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.288825, 0.352891, 0.444817", \
            "0.296937, 0.360995, 0.452905", \
            "0.32085, 0.384918, 0.476719", \
            "0.376857, 0.44094, 0.532711", \
            "0.457812, 0.522079, 0.613757", \
            "0.56107, 0.625797, 0.717465", \
            "0.731153, 0.797999, 0.889929" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0619577, 0.138736, 0.259925", \
            "0.0621325, 0.13878, 0.259938", \
            "0.0632806, 0.139131, 0.260016", \
            "0.0637589, 0.139337, 0.260121", \
            "0.0655792, 0.140464, 0.260534", \
            "0.0680922, 0.142149, 0.261305", \
            "0.0740657, 0.146129, 0.263323" \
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
            "0.641161, 0.698972, 0.781215", \
            "0.684031, 0.741809, 0.823954", \
            "0.779976, 0.837758, 0.919902" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0613405, 0.133371, 0.247854", \
            "0.0627082, 0.133731, 0.247906", \
            "0.062701, 0.133722, 0.247907" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.690811, 0.753185, 0.841801", \
            "0.745395, 0.807793, 0.896312", \
            "0.945567, 1.00795, 1.09645" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0605312, 0.132837, 0.247344", \
            "0.0615786, 0.133234, 0.247492", \
            "0.0615368, 0.133259, 0.247496" \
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
            "0.746323, 0.804135, 0.88638", \
            "0.811011, 0.868789, 0.95093", \
            "0.912339, 0.970121, 1.05227" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0613754, 0.13337, 0.247844", \
            "0.0626145, 0.133739, 0.247945", \
            "0.0627063, 0.133728, 0.247906" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.735245, 0.797619, 0.886232", \
            "0.799073, 0.861483, 0.950005", \
            "0.909397, 0.971819, 1.06036" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0605355, 0.132837, 0.247346", \
            "0.0617644, 0.133294, 0.24746", \
            "0.0617421, 0.133254, 0.247437" \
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
            "0.650204, 0.708016, 0.790257", \
            "0.66547, 0.723245, 0.805385", \
            "0.653849, 0.711627, 0.793765" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0613696, 0.133364, 0.247845", \
            "0.0626954, 0.133715, 0.247899", \
            "0.0627081, 0.133731, 0.247912" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.703875, 0.766245, 0.854851", \
            "0.8085, 0.870893, 0.959402", \
            "1.15863, 1.22102, 1.30952" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.06054, 0.13284, 0.247348", \
            "0.0616047, 0.133291, 0.247472", \
            "0.0618149, 0.133246, 0.247453" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.741873, 0.723904, 0.717667", \
            "0.740256, 0.722188, 0.715918", \
            "0.745024, 0.726693, 0.720373", \
            "0.772992, 0.753637, 0.746212", \
            "0.845542, 0.820446, 0.810034", \
            "0.986271, 0.953914, 0.9388", \
            "1.36133, 1.31236, 1.28672" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.642248, 0.625027, 0.619242", \
            "0.640933, 0.623634, 0.617803", \
            "0.645731, 0.627695, 0.621415", \
            "0.673898, 0.654108, 0.646795", \
            "0.745686, 0.721677, 0.711721", \
            "0.884902, 0.853791, 0.839507", \
            "1.25364, 1.2078, 1.18431" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.817991, 0.814183, 0.814506", \
            "0.841427, 0.836982, 0.837177", \
            "0.985476, 0.980945, 0.981057" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.816113, 0.814209, 0.815034", \
            "0.837114, 0.834306, 0.834758", \
            "0.987446, 0.984981, 0.985344" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.912064, 0.908262, 0.908589", \
            "0.943869, 0.939414, 0.939477", \
            "1.08797, 1.08355, 1.08375" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.846671, 0.844767, 0.845549", \
            "0.877173, 0.874507, 0.875002", \
            "1.03042, 1.02784, 1.02829" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.824363, 0.820561, 0.820908", \
            "0.840695, 0.836345, 0.836583", \
            "0.961963, 0.957313, 0.95733" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.847024, 0.845104, 0.845872", \
            "0.865963, 0.863254, 0.863725", \
            "0.999402, 0.996699, 0.997141" \
          );
        }
      }
    }
  }
}
