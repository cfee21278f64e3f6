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
    cell_leakage_power : 19.1168;
    leakage_power () {
      value : 17.7127;
      when : "!D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9507;
      when : "!D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9946;
      when : "D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 18.2322;
      when : "D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.7186;
      when : "!D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.7003;
      when : "!D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9773;
      when : "D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.9823;
      when : "D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 17.986;
      when : "!D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 16.9528;
      when : "!D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 18.2675;
      when : "D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 26.3555;
      when : "D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 17.7855;
      when : "!D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 17.3046;
      when : "!D&!OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 17.9542;
      when : "!D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 17.0232;
      when : "!D&OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 18.0669;
      when : "D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 26.7775;
      when : "D&!OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    leakage_power () {
      value : 18.167;
      when : "D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 26.4258;
      when : "D&OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "OE";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0134092;
      rise_capacitance : 0.0133622;
      fall_capacitance : 0.0134562;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0641834, -0.0641029, -0.0641716");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0673566, 0.0671893, 0.0672582");
        }
      }
    }
    pin (OE) {
      direction : input;
      capacitance : 0.00591145;
      rise_capacitance : 0.00596103;
      fall_capacitance : 0.00586188;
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
            "-0.00423176" \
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
          values ("-0.0301298, -0.0300832, -0.0301729");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0307318, 0.0302481, 0.0302672");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00602523;
      rise_capacitance : 0.00602939;
      fall_capacitance : 0.00602106;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.222696" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0824518, 0.111172, 0.254444");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.132442, 0.159478, 0.30036");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00511523;
      rise_capacitance : 0.00510845;
      fall_capacitance : 0.005122;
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
            "0.403868" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0208807, -0.0208667, -0.020823");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0210186, 0.0209325, 0.0208918");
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
            "0.343271, 0.425933, 0.541504", \
            "0.354237, 0.436898, 0.552456", \
            "0.383437, 0.466096, 0.58158", \
            "0.447792, 0.530406, 0.645854", \
            "0.54671, 0.629319, 0.744673", \
            "0.686608, 0.769436, 0.884595", \
            "0.954893, 1.03891, 1.15392" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862132, 0.186541, 0.345806", \
            "0.0863405, 0.186582, 0.34581", \
            "0.0872614, 0.186848, 0.345839", \
            "0.087339, 0.186965, 0.34587", \
            "0.0885144, 0.187433, 0.345978", \
            "0.0903771, 0.188544, 0.346332", \
            "0.0962179, 0.191927, 0.347695" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.359426, 0.448652, 0.57277", \
            "0.367362, 0.456588, 0.580697", \
            "0.389594, 0.478924, 0.602976", \
            "0.438274, 0.527523, 0.651534", \
            "0.504056, 0.593298, 0.717205", \
            "0.584805, 0.674141, 0.797885", \
            "0.700043, 0.790277, 0.913806" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0881727, 0.187639, 0.345931", \
            "0.088318, 0.187681, 0.345942", \
            "0.0890218, 0.187969, 0.346026", \
            "0.089246, 0.188096, 0.346113", \
            "0.0902075, 0.188792, 0.346447", \
            "0.0922181, 0.190074, 0.346976", \
            "0.0978045, 0.19376, 0.348886" \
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
            "0.673614, 0.755934, 0.870975", \
            "0.727959, 0.810302, 0.925274", \
            "0.929587, 1.01189, 1.12687" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862928, 0.186111, 0.344727", \
            "0.0873721, 0.186402, 0.344772", \
            "0.0873176, 0.186456, 0.344805" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.632488, 0.721401, 0.845059", \
            "0.674545, 0.763509, 0.887099", \
            "0.76998, 0.858949, 0.982537" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0882447, 0.187332, 0.345117", \
            "0.0890298, 0.187701, 0.345223", \
            "0.0890594, 0.187697, 0.345234" \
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
            "0.718464, 0.800786, 0.915825", \
            "0.782245, 0.864547, 0.979527", \
            "0.893065, 0.975404, 1.09037" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862972, 0.186113, 0.344723", \
            "0.0871812, 0.18646, 0.344813", \
            "0.0873615, 0.186392, 0.344796" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.737703, 0.826616, 0.950271", \
            "0.802298, 0.891269, 1.01486", \
            "0.904178, 0.993127, 1.11672" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0882335, 0.187348, 0.345118", \
            "0.0889647, 0.1877, 0.345226", \
            "0.0891583, 0.18767, 0.345211" \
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
            "0.687156, 0.769478, 0.884519", \
            "0.791536, 0.873839, 0.988821", \
            "1.14339, 1.22572, 1.34069" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0862971, 0.186117, 0.344723", \
            "0.0872843, 0.186455, 0.344813", \
            "0.0872115, 0.186426, 0.344788" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.641525, 0.730435, 0.854087", \
            "0.656383, 0.745323, 0.868919", \
            "0.644309, 0.733255, 0.856846" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.0882455, 0.187349, 0.345119", \
            "0.0891928, 0.187651, 0.345209", \
            "0.0891833, 0.187678, 0.345221" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.767514, 0.754677, 0.753621", \
            "0.765897, 0.752977, 0.751872", \
            "0.77088, 0.757878, 0.756739", \
            "0.798996, 0.784872, 0.782859", \
            "0.87247, 0.852654, 0.848281", \
            "1.01724, 0.989505, 0.980859", \
            "1.39899, 1.3548, 1.33624" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.66515, 0.651387, 0.648853", \
            "0.663901, 0.650057, 0.647465", \
            "0.668912, 0.654248, 0.651265", \
            "0.697178, 0.680727, 0.677064", \
            "0.770396, 0.749691, 0.743962", \
            "0.913882, 0.885603, 0.875926", \
            "1.29163, 1.24823, 1.22947" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.19899, 1.17546, 1.17114", \
            "1.22125, 1.19727, 1.19282", \
            "1.37418, 1.35056, 1.34561" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.18845, 1.16118, 1.15323", \
            "1.21116, 1.18316, 1.17467", \
            "1.35718, 1.329, 1.32041" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.22929, 1.20575, 1.20136", \
            "1.26111, 1.23737, 1.23275", \
            "1.41528, 1.39148, 1.38676" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.28348, 1.2562, 1.24818", \
            "1.31468, 1.28664, 1.27813", \
            "1.45981, 1.43171, 1.42318" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.23061, 1.20704, 1.20268", \
            "1.25069, 1.22687, 1.22229", \
            "1.38766, 1.36201, 1.35769" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "1.1958, 1.16853, 1.16058", \
            "1.21184, 1.18373, 1.17535", \
            "1.33531, 1.30705, 1.29853" \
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
            "0.295324, 0.352824, 0.434704", \
            "0.304943, 0.362431, 0.444296", \
            "0.330924, 0.388459, 0.470205", \
            "0.389301, 0.446799, 0.528504", \
            "0.475801, 0.533305, 0.614912", \
            "0.59574, 0.653553, 0.735018", \
            "0.811697, 0.870994, 0.952392" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0610444, 0.13276, 0.246654", \
            "0.0612524, 0.132821, 0.246673", \
            "0.0623568, 0.133165, 0.246785", \
            "0.0625024, 0.13332, 0.246842", \
            "0.0637735, 0.133956, 0.24711", \
            "0.0659623, 0.135042, 0.247621", \
            "0.0715724, 0.138507, 0.249288" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.288971, 0.351076, 0.43938", \
            "0.297108, 0.359206, 0.447496", \
            "0.320962, 0.38308, 0.471266", \
            "0.376936, 0.439022, 0.527179", \
            "0.458057, 0.520271, 0.608358", \
            "0.561586, 0.624191, 0.712247", \
            "0.731528, 0.79581, 0.883941" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0599557, 0.132117, 0.24615", \
            "0.0601294, 0.132181, 0.246171", \
            "0.0611978, 0.132612, 0.246311", \
            "0.0614845, 0.132713, 0.246363", \
            "0.0631711, 0.133588, 0.24671", \
            "0.0657053, 0.135161, 0.247477", \
            "0.0719309, 0.139325, 0.249621" \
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
            "0.646287, 0.703388, 0.784539", \
            "0.689255, 0.746333, 0.827404", \
            "0.785949, 0.843021, 0.924059" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.060771, 0.131352, 0.243764", \
            "0.0619745, 0.131752, 0.243837", \
            "0.06197, 0.131677, 0.243859" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.696348, 0.758125, 0.845815", \
            "0.750893, 0.81271, 0.900307", \
            "0.951795, 1.01361, 1.10121" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0600389, 0.131216, 0.244036", \
            "0.0612612, 0.131685, 0.244174", \
            "0.0611491, 0.131619, 0.24415" \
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
            "0.752222, 0.809328, 0.890476", \
            "0.817072, 0.874144, 0.955186", \
            "0.91897, 0.976043, 1.05709" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0607114, 0.13134, 0.243769", \
            "0.0619333, 0.131668, 0.243851", \
            "0.0620922, 0.131755, 0.243885" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.741191, 0.802968, 0.890659", \
            "0.805174, 0.866979, 0.954585", \
            "0.915973, 0.977791, 1.06539" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0600142, 0.131225, 0.244033", \
            "0.0610473, 0.131537, 0.244114", \
            "0.0612461, 0.131673, 0.24417" \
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
            "0.655409, 0.712515, 0.793663", \
            "0.670789, 0.727864, 0.808921", \
            "0.659688, 0.716754, 0.79782" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.060711, 0.131347, 0.243767", \
            "0.062085, 0.131805, 0.243887", \
            "0.0621313, 0.13183, 0.243883" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.709344, 0.77112, 0.858808", \
            "0.813913, 0.875721, 0.963326", \
            "1.16497, 1.22677, 1.31435" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0600284, 0.131222, 0.244035", \
            "0.0610734, 0.13158, 0.244134", \
            "0.0610387, 0.131518, 0.244145" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.767514, 0.754677, 0.753621", \
            "0.765897, 0.752977, 0.751872", \
            "0.77088, 0.757878, 0.756739", \
            "0.798996, 0.784872, 0.782859", \
            "0.87247, 0.852654, 0.848281", \
            "1.01724, 0.989505, 0.980859", \
            "1.39899, 1.3548, 1.33624" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.66515, 0.651387, 0.648853", \
            "0.663901, 0.650057, 0.647465", \
            "0.668912, 0.654248, 0.651265", \
            "0.697178, 0.680727, 0.677064", \
            "0.770396, 0.749691, 0.743962", \
            "0.913882, 0.885603, 0.875926", \
            "1.29163, 1.24823, 1.22947" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.832385, 0.829801, 0.831864", \
            "0.855865, 0.852835, 0.854766", \
            "1.00057, 0.997395, 0.99924" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.828006, 0.827165, 0.829465", \
            "0.848856, 0.847473, 0.849255", \
            "1.00006, 0.998527, 1.00052" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.927732, 0.925138, 0.927168", \
            "0.959465, 0.956337, 0.958056", \
            "1.10457, 1.10148, 1.10355" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.858561, 0.857716, 0.860023", \
            "0.889007, 0.887545, 0.889561", \
            "1.04316, 1.04156, 1.04358" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.839081, 0.836481, 0.83853", \
            "0.855667, 0.85238, 0.854403", \
            "0.977318, 0.973982, 0.976041" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.858954, 0.858112, 0.860396", \
            "0.877731, 0.876232, 0.878252", \
            "1.01182, 1.01027, 1.01208" \
          );
        }
      }
    }
  }
}
