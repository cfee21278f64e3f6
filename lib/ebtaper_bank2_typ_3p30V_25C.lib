/* ebtaper_bank2_typ_3p30V_25C: written by char/bank.tcl from the slice's library for 2 slices; do not edit */
library (ebtaper_bank2_typ_3p30V_25C) {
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
    cell_leakage_power : 38.213;
    leakage_power () {
      value : 35.2982;
      when : "!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 35.929;
      when : "D[0]&OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 44.028;
      when : "D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 34.6254;
      when : "!D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 34.6254;
      when : "!D[0]&OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 34.9302;
      when : "!D[0]&!OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 44.3563;
      when : "D[0]&!OE[0]&!GATE[0]&RESET_B[0]&!PGATE[0]&!NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 35.964;
      when : "D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 35.5415;
      when : "!D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 35.3394;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 35.9702;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 44.0692;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 34.6666;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 34.6666;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 34.9714;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 44.3975;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]";
    }
    leakage_power () {
      value : 36.0052;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 35.5827;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 35.3806;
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
      capacitance : 0.0133018;
      rise_capacitance : 0.0132549;
      fall_capacitance : 0.0133488;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.063368, -0.0633056, -0.0633561");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0665398, 0.0663712, 0.0664428");
        }
      }
    }
    bus (OE) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00589683;
      rise_capacitance : 0.00594642;
      fall_capacitance : 0.00584724;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.00423176" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.130656" \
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
            "-0.00370279" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.130127" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0299892, -0.0299428, -0.0300319");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0305911, 0.0301075, 0.0301266");
        }
      }
    }
    bus (GATE) {
      bus_type : bus2;
      direction : input;
      clock : true;
      capacitance : 0.00601132;
      rise_capacitance : 0.00601548;
      fall_capacitance : 0.00600715;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.222432" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0824062, 0.111138, 0.254429");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.132177, 0.159258, 0.300124");
        }
      }
    }
    bus (RESET_B) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00510485;
      rise_capacitance : 0.00509809;
      fall_capacitance : 0.00511161;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.00740558" \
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
            "0.00793455" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.403604" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0207873, -0.0207731, -0.0207296");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0209249, 0.0208389, 0.0207981");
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
            "0.342709, 0.425399, 0.541033", \
            "0.353673, 0.436361, 0.551982", \
            "0.382875, 0.465562, 0.581108", \
            "0.447209, 0.529845, 0.64536", \
            "0.546041, 0.628675, 0.744093", \
            "0.685829, 0.768674, 0.883898", \
            "0.953891, 1.03794, 1.15302" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0861177, 0.186532, 0.345916", \
            "0.0862624, 0.18657, 0.34592", \
            "0.08722, 0.186847, 0.345954", \
            "0.0872309, 0.186952, 0.345979", \
            "0.0883606, 0.187402, 0.346091", \
            "0.0903476, 0.188529, 0.346438", \
            "0.0961045, 0.191881, 0.347771" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.358831, 0.448076, 0.572244", \
            "0.366765, 0.456013, 0.580171", \
            "0.389004, 0.478355, 0.602454", \
            "0.437656, 0.526918, 0.650981", \
            "0.503345, 0.592608, 0.716564", \
            "0.583971, 0.673336, 0.797124", \
            "0.699006, 0.789243, 0.91282" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0880689, 0.187605, 0.345995", \
            "0.0882222, 0.187653, 0.34601", \
            "0.0889327, 0.187952, 0.346086", \
            "0.089175, 0.188068, 0.346173", \
            "0.090134, 0.188731, 0.346515", \
            "0.0920843, 0.190071, 0.347057", \
            "0.0978281, 0.193718, 0.348952" \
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
            "0.671865, 0.7542, 0.869285", \
            "0.726222, 0.808581, 0.923594", \
            "0.927694, 1.01004, 1.12505" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862118, 0.186085, 0.344796", \
            "0.0872778, 0.186383, 0.34486", \
            "0.0872279, 0.186367, 0.344892" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.630928, 0.719847, 0.843538", \
            "0.672962, 0.76194, 0.885563", \
            "0.76823, 0.857197, 0.980822" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.088162, 0.187297, 0.345154", \
            "0.088836, 0.187656, 0.345256", \
            "0.0891095, 0.187585, 0.34526" \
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
            "0.716616, 0.798951, 0.914036", \
            "0.780368, 0.862701, 0.977721", \
            "0.891108, 0.973458, 1.08846" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862162, 0.186088, 0.344797", \
            "0.0872538, 0.186403, 0.344876", \
            "0.0871893, 0.186389, 0.344856" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.735969, 0.824887, 0.948572", \
            "0.800533, 0.889506, 1.01313", \
            "0.902296, 0.991271, 1.11488" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0881532, 0.187282, 0.345151", \
            "0.0890523, 0.187603, 0.345258", \
            "0.0888549, 0.187656, 0.345253" \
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
            "0.685446, 0.76778, 0.882868", \
            "0.789835, 0.872173, 0.987194", \
            "1.14156, 1.22389, 1.33891" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862151, 0.186089, 0.344797", \
            "0.0872754, 0.186385, 0.34487", \
            "0.0871019, 0.186376, 0.344836" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.639961, 0.728878, 0.852562", \
            "0.654792, 0.743759, 0.867379", \
            "0.642535, 0.731506, 0.85512" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0881367, 0.18728, 0.345148", \
            "0.08896, 0.187645, 0.345255", \
            "0.0889048, 0.187665, 0.345264" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.765435, 0.752631, 0.751575", \
            "0.763818, 0.750931, 0.749826", \
            "0.768801, 0.755832, 0.754627", \
            "0.796933, 0.782875, 0.780846", \
            "0.870441, 0.850657, 0.846252", \
            "1.01521, 0.987475, 0.978813", \
            "1.39684, 1.35269, 1.33412" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.663173, 0.649443, 0.646914", \
            "0.661922, 0.648112, 0.645526", \
            "0.666946, 0.652304, 0.649334", \
            "0.695264, 0.678835, 0.675165", \
            "0.768481, 0.747777, 0.742051", \
            "0.911932, 0.883669, 0.873985", \
            "1.28958, 1.24619, 1.22744" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.19669, 1.17322, 1.16889", \
            "1.219, 1.19503, 1.19064", \
            "1.37202, 1.34841, 1.34353" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.18354, 1.15634, 1.1484", \
            "1.2063, 1.17835, 1.16989", \
            "1.35238, 1.32424, 1.31569" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.22708, 1.20361, 1.19922", \
            "1.25894, 1.23522, 1.2306", \
            "1.41316, 1.38943, 1.38465" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.27838, 1.25117, 1.24316", \
            "1.3096, 1.28164, 1.27311", \
            "1.45464, 1.42671, 1.41809" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.22836, 1.20486, 1.20051", \
            "1.24854, 1.2247, 1.22014", \
            "1.38545, 1.3599, 1.35557" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.19084, 1.16363, 1.1557", \
            "1.20687, 1.17885, 1.17046", \
            "1.33039, 1.30223, 1.29369" \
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
            "0.294746, 0.35227, 0.434199", \
            "0.304366, 0.361879, 0.443789", \
            "0.330353, 0.387912, 0.469701", \
            "0.388698, 0.44622, 0.527967", \
            "0.475095, 0.532606, 0.61426", \
            "0.594888, 0.652713, 0.734219", \
            "0.810554, 0.869867, 0.951307" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.060986, 0.132775, 0.246769", \
            "0.0611795, 0.132833, 0.246789", \
            "0.0622715, 0.133163, 0.246897", \
            "0.062474, 0.13332, 0.246954", \
            "0.0637639, 0.133965, 0.247222", \
            "0.0658933, 0.135055, 0.247733", \
            "0.0711835, 0.138573, 0.249391" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.288393, 0.350516, 0.438856", \
            "0.296531, 0.358646, 0.446972", \
            "0.320394, 0.382527, 0.470748", \
            "0.376333, 0.438437, 0.52663", \
            "0.457338, 0.519573, 0.607697", \
            "0.560716, 0.623341, 0.711431", \
            "0.730392, 0.794685, 0.88285" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0599048, 0.132109, 0.246223", \
            "0.060094, 0.13217, 0.246239", \
            "0.0610899, 0.132589, 0.246385", \
            "0.0614499, 0.132696, 0.246432", \
            "0.0630716, 0.133555, 0.246768", \
            "0.0656686, 0.135174, 0.247524", \
            "0.0719024, 0.139402, 0.249727" \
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
            "0.644554, 0.701664, 0.782829", \
            "0.687505, 0.744593, 0.825666", \
            "0.784033, 0.84111, 0.922168" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0606389, 0.131299, 0.243763", \
            "0.0616664, 0.131647, 0.243821", \
            "0.0618689, 0.131627, 0.243851" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.694469, 0.756251, 0.843954", \
            "0.749044, 0.810857, 0.89846", \
            "0.949786, 1.01161, 1.09922" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0599498, 0.131174, 0.244015", \
            "0.0610659, 0.131628, 0.244153", \
            "0.0611821, 0.131629, 0.244156" \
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
            "0.75031, 0.807416, 0.888587", \
            "0.815127, 0.872206, 0.953265", \
            "0.916907, 0.973969, 1.05507" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0607025, 0.131314, 0.243758", \
            "0.0619637, 0.13167, 0.243865", \
            "0.0620028, 0.131763, 0.243864" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.739215, 0.800997, 0.8887", \
            "0.803164, 0.864981, 0.952597", \
            "0.913908, 0.975718, 1.06332" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0599679, 0.131166, 0.244018", \
            "0.0610632, 0.131562, 0.24413", \
            "0.0610147, 0.131607, 0.244153" \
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
            "0.65367, 0.710777, 0.791945", \
            "0.669017, 0.72608, 0.807182", \
            "0.65773, 0.71481, 0.795897" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0607022, 0.131312, 0.24376", \
            "0.0620073, 0.131765, 0.243865", \
            "0.0617741, 0.131683, 0.243855" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.707505, 0.769286, 0.856986", \
            "0.81209, 0.87391, 0.961522", \
            "1.16299, 1.2248, 1.31241" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0599635, 0.131169, 0.244018", \
            "0.0611405, 0.131603, 0.244146", \
            "0.0609679, 0.131466, 0.244109" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.765435, 0.752631, 0.751575", \
            "0.763818, 0.750931, 0.749826", \
            "0.768801, 0.755832, 0.754627", \
            "0.796933, 0.782875, 0.780846", \
            "0.870441, 0.850657, 0.846252", \
            "1.01521, 0.987475, 0.978813", \
            "1.39684, 1.35269, 1.33412" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.663173, 0.649443, 0.646914", \
            "0.661922, 0.648112, 0.645526", \
            "0.666946, 0.652304, 0.649334", \
            "0.695264, 0.678835, 0.675165", \
            "0.768481, 0.747777, 0.742051", \
            "0.911932, 0.883669, 0.873985", \
            "1.28958, 1.24619, 1.22744" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.829514, 0.826944, 0.828993", \
            "0.853047, 0.849958, 0.851961", \
            "0.99788, 0.994719, 0.996534" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.826221, 0.825399, 0.827706", \
            "0.847196, 0.845698, 0.847641", \
            "0.998438, 0.996841, 0.998837" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.924647, 0.922056, 0.924099", \
            "0.956475, 0.953347, 0.955185", \
            "1.10144, 1.09821, 1.10045" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.856868, 0.85606, 0.858366", \
            "0.887406, 0.885905, 0.887931", \
            "1.04147, 1.04011, 1.04205" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.836121, 0.83353, 0.835593", \
            "0.852581, 0.849311, 0.851466", \
            "0.974378, 0.971348, 0.973302" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.857228, 0.856403, 0.858696", \
            "0.876091, 0.87454, 0.876566", \
            "1.01013, 1.00868, 1.0105" \
          );
        }
      }
    }
  }
}
