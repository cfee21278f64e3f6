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
    cell_leakage_power : 4.79302;
    leakage_power () {
      value : 4.56368;
      when : "!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.55735;
      when : "D[0]&OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.47928;
      when : "D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.47742;
      when : "!D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.46676;
      when : "!D[0]&OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.50939;
      when : "!D[0]&!OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.48994;
      when : "D[0]&!OE[0]&!GATE[0]&RESET_B[0]&!PGATE[0]&!NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.54578;
      when : "D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.58808;
      when : "!D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.48058;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.47425;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.39618;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.39432;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.38366;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 4.42629;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 5.40684;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]";
    }
    leakage_power () {
      value : 4.46268;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.50498;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.39748;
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
      capacitance : 0.0131075;
      rise_capacitance : 0.0130671;
      fall_capacitance : 0.0131478;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0515307, -0.0514665, -0.0515214");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0539379, 0.0537939, 0.0538671");
        }
      }
    }
    bus (OE) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00564178;
      rise_capacitance : 0.00569407;
      fall_capacitance : 0.0055895;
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
            "0.160278" \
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
            "-0.159749" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0236636, -0.0236361, -0.023712");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0240501, 0.0237412, 0.0237981");
        }
      }
    }
    bus (GATE) {
      bus_type : bus2;
      direction : input;
      clock : true;
      capacitance : 0.00579503;
      rise_capacitance : 0.0057963;
      fall_capacitance : 0.00579377;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.259724" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0656964, 0.0767385, 0.142557");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.105522, 0.115197, 0.17842");
        }
      }
    }
    bus (RESET_B) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00490057;
      rise_capacitance : 0.00489363;
      fall_capacitance : 0.0049075;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0" \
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
            "0.00052897" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.46999" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0165042, -0.0164891, -0.0164623");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0166208, 0.0165405, 0.0165164");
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
            "0.431063, 0.538882, 0.692202", \
            "0.441816, 0.549629, 0.702937", \
            "0.470477, 0.578269, 0.731503", \
            "0.537276, 0.645044, 0.79826", \
            "0.646196, 0.754023, 0.907168", \
            "0.799752, 0.907552, 1.06056", \
            "1.10419, 1.21273, 1.36549" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108093, 0.243855, 0.458795", \
            "0.108204, 0.243876, 0.458799", \
            "0.108992, 0.244074, 0.458839", \
            "0.108914, 0.244074, 0.458819", \
            "0.109812, 0.244419, 0.458887", \
            "0.111051, 0.24494, 0.459053", \
            "0.11597, 0.247213, 0.45973" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.436608, 0.546972, 0.698552", \
            "0.445557, 0.555921, 0.707494", \
            "0.469075, 0.579474, 0.731", \
            "0.522692, 0.633055, 0.784563", \
            "0.598325, 0.70869, 0.860175", \
            "0.688778, 0.799179, 0.950566", \
            "0.822941, 0.933972, 1.08529" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.106938, 0.226562, 0.415677", \
            "0.107046, 0.226599, 0.415691", \
            "0.107687, 0.226822, 0.415775", \
            "0.107677, 0.226929, 0.415782", \
            "0.108558, 0.227444, 0.416089", \
            "0.109978, 0.228231, 0.416424", \
            "0.114585, 0.23099, 0.417809" \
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
            "0.849969, 0.957442, 1.11023", \
            "0.899089, 1.00655, 1.15928", \
            "1.10422, 1.21169, 1.36442" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108132, 0.24337, 0.457664", \
            "0.108743, 0.243542, 0.457694", \
            "0.108964, 0.243594, 0.4577" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.774725, 0.884733, 1.03581", \
            "0.82177, 0.931813, 1.08284", \
            "0.933552, 1.04358, 1.1946" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107012, 0.22624, 0.414802", \
            "0.107638, 0.226502, 0.414879", \
            "0.107583, 0.226482, 0.414869" \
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
            "0.899126, 1.0066, 1.15939", \
            "0.971242, 1.07871, 1.23143", \
            "1.10133, 1.20879, 1.36152" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108107, 0.243361, 0.457668", \
            "0.108841, 0.243569, 0.457721", \
            "0.108957, 0.243513, 0.45772" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.906077, 1.01608, 1.16715", \
            "0.979158, 1.08919, 1.24021", \
            "1.09919, 1.20923, 1.36025" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107016, 0.226243, 0.414801", \
            "0.107746, 0.22644, 0.414882", \
            "0.107696, 0.226472, 0.414883" \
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
            "0.861017, 0.968491, 1.12129", \
            "0.963263, 1.07072, 1.22346", \
            "1.31871, 1.42618, 1.57893" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108133, 0.243371, 0.457671", \
            "0.108968, 0.24359, 0.457733", \
            "0.108749, 0.243583, 0.457732" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.785061, 0.895064, 1.04613", \
            "0.81044, 0.920476, 1.0715", \
            "0.835196, 0.94521, 1.09623" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107015, 0.226243, 0.414799", \
            "0.107715, 0.226478, 0.414884", \
            "0.107706, 0.226476, 0.414881" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.582222, 0.581355, 0.58491", \
            "0.580614, 0.579705, 0.58323", \
            "0.581092, 0.58005, 0.58359", \
            "0.589639, 0.588285, 0.591495", \
            "0.620166, 0.616095, 0.61857", \
            "0.682725, 0.675225, 0.675945", \
            "0.855885, 0.84018, 0.836685" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.500479, 0.49926, 0.501835", \
            "0.499141, 0.497875, 0.500425", \
            "0.499729, 0.498111, 0.500455", \
            "0.508978, 0.506818, 0.509061", \
            "0.540034, 0.53565, 0.537181", \
            "0.60288, 0.594963, 0.595122", \
            "0.775083, 0.759297, 0.755697" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.905994, 0.90201, 0.90495", \
            "0.91209, 0.90822, 0.91152", \
            "0.977787, 0.97347, 0.97692" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.898908, 0.892047, 0.892974", \
            "0.90615, 0.898911, 0.899604", \
            "0.968748, 0.961455, 0.962127" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.930948, 0.92694, 0.9297", \
            "0.941922, 0.9381, 0.94125", \
            "1.01171, 1.00737, 1.01079" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.974367, 0.967494, 0.968355", \
            "0.986169, 0.978807, 0.979365", \
            "1.05318, 1.0459, 1.0465" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.928503, 0.92451, 0.92739", \
            "0.934281, 0.93039, 0.93342", \
            "0.991698, 0.98826, 0.99189" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.904374, 0.897501, 0.89907", \
            "0.908856, 0.901614, 0.902634", \
            "0.959052, 0.951768, 0.952407" \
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
            "0.377307, 0.452994, 0.562057", \
            "0.387007, 0.462681, 0.571731", \
            "0.413085, 0.488732, 0.597697", \
            "0.47547, 0.55104, 0.659991", \
            "0.575436, 0.651044, 0.759957", \
            "0.713062, 0.788838, 0.897596", \
            "0.974405, 1.0511, 1.15966" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0776171, 0.174941, 0.328572", \
            "0.0777726, 0.174978, 0.32858", \
            "0.0785711, 0.175265, 0.328675", \
            "0.0789353, 0.17524, 0.328645", \
            "0.0799774, 0.175678, 0.328862", \
            "0.0814637, 0.176464, 0.32911", \
            "0.0863064, 0.178805, 0.330046" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.349262, 0.425741, 0.533303", \
            "0.358415, 0.434887, 0.542438", \
            "0.383137, 0.459592, 0.567077", \
            "0.442894, 0.519351, 0.626817", \
            "0.534324, 0.610903, 0.718388", \
            "0.647721, 0.724638, 0.832197", \
            "0.833202, 0.911098, 1.0188" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0722018, 0.159026, 0.295358", \
            "0.0723594, 0.159065, 0.295373", \
            "0.0732156, 0.159405, 0.295478", \
            "0.0733543, 0.159459, 0.295479", \
            "0.0747829, 0.160203, 0.295819", \
            "0.0769884, 0.161534, 0.296496", \
            "0.0822443, 0.164484, 0.298148" \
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
            "0.804745, 0.879987, 0.988302", \
            "0.85268, 0.927861, 1.03611", \
            "0.965628, 1.04083, 1.14906" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0772591, 0.173449, 0.325624", \
            "0.0783079, 0.173754, 0.325709", \
            "0.0781017, 0.173714, 0.325657" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.869299, 0.945443, 1.05235", \
            "0.918598, 0.994731, 1.10157", \
            "1.1234, 1.19955, 1.30638" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0722135, 0.158086, 0.293145", \
            "0.0731708, 0.158363, 0.293232", \
            "0.0731737, 0.158319, 0.293231" \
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
            "0.93738, 1.01262, 1.12094", \
            "1.01074, 1.08595, 1.19418", \
            "1.13082, 1.20598, 1.31422" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0772591, 0.173448, 0.325622", \
            "0.0781557, 0.173727, 0.325684", \
            "0.0783578, 0.173688, 0.325707" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.918451, 0.994595, 1.10151", \
            "0.990738, 1.06687, 1.17372", \
            "1.12082, 1.19697, 1.3038" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0722191, 0.158086, 0.293144", \
            "0.0730006, 0.158424, 0.293249", \
            "0.0730775, 0.158385, 0.293252" \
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
            "0.815776, 0.89102, 0.999334", \
            "0.841476, 0.916687, 1.02492", \
            "0.866928, 0.942123, 1.05035" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0772391, 0.173447, 0.325625", \
            "0.0781106, 0.173737, 0.325697", \
            "0.0781551, 0.173699, 0.325682" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.879406, 0.955546, 1.06245", \
            "0.981831, 1.05797, 1.16481", \
            "1.33655, 1.41267, 1.51951" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.072205, 0.158086, 0.293141", \
            "0.0730654, 0.158432, 0.293254", \
            "0.0731593, 0.158339, 0.293227" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.582222, 0.581355, 0.58491", \
            "0.580614, 0.579705, 0.58323", \
            "0.581092, 0.58005, 0.58359", \
            "0.589639, 0.588285, 0.591495", \
            "0.620166, 0.616095, 0.61857", \
            "0.682725, 0.675225, 0.675945", \
            "0.855885, 0.84018, 0.836685" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.500479, 0.49926, 0.501835", \
            "0.499141, 0.497875, 0.500425", \
            "0.499729, 0.498111, 0.500455", \
            "0.508978, 0.506818, 0.509061", \
            "0.540034, 0.53565, 0.537181", \
            "0.60288, 0.594963, 0.595122", \
            "0.775083, 0.759297, 0.755697" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.63714, 0.63939, 0.64317", \
            "0.644826, 0.646803, 0.65052", \
            "0.707424, 0.709506, 0.71331" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.632829, 0.636924, 0.640854", \
            "0.638799, 0.642543, 0.646329", \
            "0.703917, 0.707454, 0.711183" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.713076, 0.715329, 0.7191", \
            "0.724752, 0.7269, 0.73083", \
            "0.792306, 0.794085, 0.79782" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.65799, 0.662085, 0.666003", \
            "0.668904, 0.672507, 0.67629", \
            "0.738345, 0.741933, 0.745641" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.642366, 0.644616, 0.64839", \
            "0.646884, 0.648876, 0.6528", \
            "0.696681, 0.698688, 0.7026" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.654864, 0.658953, 0.662976", \
            "0.660564, 0.664212, 0.66801", \
            "0.717954, 0.721707, 0.725493" \
          );
        }
      }
    }
  }
}
