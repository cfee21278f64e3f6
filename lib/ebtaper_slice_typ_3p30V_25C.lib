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
    cell_leakage_power : 19.0852;
    leakage_power () {
      value : 17.8035;
      when : "!D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.7056;
      when : "!D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.1611;
      when : "D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.0633;
      when : "D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.6947;
      when : "!D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.6823;
      when : "!D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9932;
      when : "D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.0162;
      when : "D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.7319;
      when : "!D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 16.9528;
      when : "!D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 18.1131;
      when : "D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 26.373;
      when : "D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 17.5463;
      when : "!D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 17.2811;
      when : "!D&!OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 18.1167;
      when : "!D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 16.988;
      when : "!D&OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 17.851;
      when : "D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 26.7423;
      when : "D&!OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    leakage_power () {
      value : 18.4683;
      when : "D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 26.4199;
      when : "D&OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "OE";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0133799;
      rise_capacitance : 0.013333;
      fall_capacitance : 0.0134269;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0639112, -0.0638887, -0.0639");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0670814, 0.0669117, 0.0669836");
        }
      }
    }
    pin (OE) {
      direction : input;
      capacitance : 0.00594605;
      rise_capacitance : 0.00599561;
      fall_capacitance : 0.00589648;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.0052897" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "0.131184" \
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
            "-0.00476073" \
          );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.130656" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0304664, -0.0304192, -0.0305109");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0310699, 0.0305862, 0.030605");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00604509;
      rise_capacitance : 0.00604927;
      fall_capacitance : 0.00604091;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.223225" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0824009, 0.111102, 0.254344");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.132938, 0.159951, 0.300796");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00514806;
      rise_capacitance : 0.00514127;
      fall_capacitance : 0.00515485;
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
            "0.405191" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0211538, -0.0211424, -0.0210987");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0212932, 0.0212085, 0.0211681");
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
            "0.344133, 0.426769, 0.54229", \
            "0.355102, 0.437736, 0.553245", \
            "0.384298, 0.466933, 0.582366", \
            "0.448675, 0.531276, 0.646671", \
            "0.547689, 0.630283, 0.745581", \
            "0.687716, 0.770529, 0.885635", \
            "0.956255, 1.04026, 1.15521" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0864179, 0.186682, 0.345842", \
            "0.0865521, 0.186719, 0.345848", \
            "0.0873908, 0.186987, 0.345879", \
            "0.087624, 0.187101, 0.345906", \
            "0.088784, 0.187568, 0.346036", \
            "0.0907567, 0.188675, 0.346368", \
            "0.0964063, 0.192086, 0.347761" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.36031, 0.449532, 0.573617", \
            "0.368243, 0.457467, 0.581543", \
            "0.390471, 0.479796, 0.603816", \
            "0.43918, 0.528433, 0.652409", \
            "0.50507, 0.594301, 0.718174", \
            "0.585935, 0.675273, 0.798989", \
            "0.70142, 0.791665, 0.915164" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0883999, 0.187832, 0.346023", \
            "0.0885337, 0.187866, 0.346036", \
            "0.0892167, 0.188148, 0.346133", \
            "0.0894279, 0.188286, 0.346214", \
            "0.0904168, 0.189007, 0.346535", \
            "0.0925154, 0.190206, 0.347082", \
            "0.0979926, 0.193945, 0.348984" \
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
            "0.676259, 0.75856, 0.873566", \
            "0.73059, 0.812893, 0.927836", \
            "0.932452, 1.01475, 1.12968" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0865211, 0.186268, 0.344796", \
            "0.0875657, 0.186583, 0.344871", \
            "0.087375, 0.186614, 0.344841" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.634815, 0.72373, 0.847367", \
            "0.676926, 0.765867, 0.889447", \
            "0.77266, 0.861627, 0.985188" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0884951, 0.187545, 0.345231", \
            "0.0894551, 0.187826, 0.345311", \
            "0.0892541, 0.18791, 0.345339" \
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
            "0.721256, 0.803556, 0.918562", \
            "0.785065, 0.867381, 0.982307", \
            "0.896041, 0.978327, 1.09326" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0865146, 0.186268, 0.344795", \
            "0.0873909, 0.186576, 0.344876", \
            "0.0873833, 0.186616, 0.344882" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.74028, 0.829195, 0.952826", \
            "0.804928, 0.893891, 1.01746", \
            "0.906939, 0.995894, 1.11947" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0884782, 0.187526, 0.345227", \
            "0.0893099, 0.187891, 0.345331", \
            "0.0894719, 0.187805, 0.345309" \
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
            "0.689771, 0.772072, 0.887079", \
            "0.794114, 0.876414, 0.991349", \
            "1.14624, 1.22856, 1.34348" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0865138, 0.186268, 0.344795", \
            "0.0873648, 0.18661, 0.344878", \
            "0.0875982, 0.186575, 0.344887" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.643901, 0.732813, 0.856443", \
            "0.658776, 0.747728, 0.871304", \
            "0.647026, 0.735978, 0.859551" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0884746, 0.187526, 0.345226", \
            "0.0894736, 0.187805, 0.345317", \
            "0.0894921, 0.187818, 0.345322" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.770451, 0.757564, 0.756475", \
            "0.768834, 0.755865, 0.754726", \
            "0.773652, 0.760666, 0.759511", \
            "0.801867, 0.787693, 0.785664", \
            "0.875308, 0.855277, 0.85107", \
            "1.02006, 0.992178, 0.983664", \
            "1.40184, 1.35764, 1.33907" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.669233, 0.655411, 0.652837", \
            "0.667988, 0.654081, 0.65145", \
            "0.672957, 0.658272, 0.655235", \
            "0.701167, 0.684677, 0.680996", \
            "0.774389, 0.753654, 0.747889", \
            "0.917864, 0.889561, 0.879862", \
            "1.29565, 1.25225, 1.23346" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.20276, 1.17912, 1.17477", \
            "1.22488, 1.20094, 1.19635", \
            "1.37781, 1.35406, 1.34907" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.19618, 1.16882, 1.16081", \
            "1.21883, 1.19073, 1.18219", \
            "1.36471, 1.33649, 1.32782" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.23268, 1.20905, 1.2046", \
            "1.2645, 1.24054, 1.23588", \
            "1.41846, 1.39471, 1.38983" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.29149, 1.26412, 1.25604", \
            "1.3227, 1.29453, 1.286", \
            "1.46785, 1.43961, 1.43105" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.2344, 1.21077, 1.20635", \
            "1.25443, 1.23044, 1.22585", \
            "1.39139, 1.36554, 1.36122" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.20359, 1.17622, 1.1682", \
            "1.21961, 1.19137, 1.18296", \
            "1.34301, 1.31461, 1.30606" \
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
            "0.296203, 0.353689, 0.435534", \
            "0.305821, 0.363295, 0.445126", \
            "0.331797, 0.38931, 0.471028", \
            "0.390211, 0.447691, 0.529371", \
            "0.476851, 0.534338, 0.615929", \
            "0.596987, 0.654793, 0.736233", \
            "0.813347, 0.872621, 0.953989" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0611791, 0.132842, 0.246657", \
            "0.0613909, 0.1329, 0.246673", \
            "0.0625185, 0.133272, 0.246793", \
            "0.0626743, 0.133414, 0.246848", \
            "0.0638204, 0.134002, 0.247107", \
            "0.0660444, 0.13518, 0.24762", \
            "0.0717858, 0.138558, 0.249285" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.289841, 0.351937, 0.440215", \
            "0.297978, 0.360067, 0.448332", \
            "0.321817, 0.383929, 0.472091", \
            "0.377835, 0.439915, 0.528049", \
            "0.459127, 0.521328, 0.60938", \
            "0.562867, 0.625455, 0.713483", \
            "0.733183, 0.797458, 0.885564" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0601091, 0.132224, 0.246192", \
            "0.0602411, 0.13228, 0.246211", \
            "0.0613946, 0.13273, 0.246343", \
            "0.0615952, 0.132849, 0.246403", \
            "0.0633567, 0.133714, 0.246766", \
            "0.0659734, 0.135323, 0.247547", \
            "0.0719531, 0.139482, 0.2497" \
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
            "0.648277, 0.705378, 0.78651", \
            "0.691307, 0.748377, 0.829418", \
            "0.788272, 0.845341, 0.926373" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0608607, 0.131463, 0.243844", \
            "0.0621478, 0.131919, 0.243964", \
            "0.0619803, 0.131808, 0.243914" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.698523, 0.760297, 0.847975", \
            "0.753035, 0.814845, 0.902439", \
            "0.954199, 1.016, 1.10358" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0601789, 0.131349, 0.244121", \
            "0.0612787, 0.131735, 0.244235", \
            "0.0612175, 0.131689, 0.244223" \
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
            "0.754462, 0.811557, 0.892695", \
            "0.819362, 0.876422, 0.957487", \
            "0.921375, 0.978452, 1.05949" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.060918, 0.131475, 0.243835", \
            "0.0621716, 0.131896, 0.243931", \
            "0.0619134, 0.131815, 0.243897" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.743515, 0.805289, 0.892966", \
            "0.807548, 0.869349, 0.956921", \
            "0.918473, 0.980276, 1.06787" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0602005, 0.131336, 0.244126", \
            "0.0611506, 0.131745, 0.244251", \
            "0.0612163, 0.131684, 0.244219" \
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
            "0.657449, 0.714545, 0.795679", \
            "0.672848, 0.729916, 0.810942", \
            "0.662064, 0.719132, 0.800155" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0609168, 0.131469, 0.243841", \
            "0.062063, 0.131793, 0.243925", \
            "0.0621609, 0.131826, 0.243943" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.71149, 0.773263, 0.860938", \
            "0.816041, 0.87784, 0.965423", \
            "1.16735, 1.22915, 1.31672" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0601889, 0.131345, 0.244123", \
            "0.0612152, 0.131691, 0.244226", \
            "0.0612705, 0.131752, 0.244258" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.770451, 0.757564, 0.756475", \
            "0.768834, 0.755865, 0.754726", \
            "0.773652, 0.760666, 0.759511", \
            "0.801867, 0.787693, 0.785664", \
            "0.875308, 0.855277, 0.85107", \
            "1.02006, 0.992178, 0.983664", \
            "1.40184, 1.35764, 1.33907" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.669233, 0.655411, 0.652837", \
            "0.667988, 0.654081, 0.65145", \
            "0.672957, 0.658272, 0.655235", \
            "0.701167, 0.684677, 0.680996", \
            "0.774389, 0.753654, 0.747889", \
            "0.917864, 0.889561, 0.879862", \
            "1.29565, 1.25225, 1.23346" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.836768, 0.834138, 0.836187", \
            "0.860363, 0.856974, 0.858957", \
            "1.00481, 1.00153, 1.0033" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.830138, 0.829267, 0.83155", \
            "0.851001, 0.849542, 0.851314", \
            "1.00222, 1.00069, 1.00246" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.932375, 0.929745, 0.931788", \
            "0.964148, 0.961115, 0.962973", \
            "1.10926, 1.10614, 1.10788" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.860313, 0.859429, 0.861712", \
            "0.890726, 0.889297, 0.891257", \
            "1.04473, 1.04324, 1.04523" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.84349, 0.84086, 0.842886", \
            "0.85995, 0.856779, 0.858528", \
            "0.981661, 0.978321, 0.9801" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.861109, 0.860231, 0.862504", \
            "0.880037, 0.878496, 0.880295", \
            "1.01386, 1.01216, 1.01397" \
          );
        }
      }
    }
  }
}
