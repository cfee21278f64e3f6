/* ebtaper_slice_slow_3p00V_25C: written by char/liberty.tcl (make lib) from the netlists of
   signoff extract; do not edit */
library (ebtaper_slice_slow_3p00V_25C) {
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
  cell (ebtaper_slice) {
    area : 652.8000;
    cell_footprint : "slice";
    cell_leakage_power : 2.40292;
    leakage_power () {
      value : 2.28791;
      when : "!D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.25293;
      when : "!D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.2349;
      when : "D&!OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.22797;
      when : "D&OE&GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.233;
      when : "!D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.24819;
      when : "!D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.19913;
      when : "D&!OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.20094;
      when : "D&OE&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.3017;
      when : "!D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 2.26037;
      when : "!D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 2.28408;
      when : "D&!OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 3.18824;
      when : "D&OE&GATE&RESET_B";
    }
    leakage_power () {
      value : 2.34413;
      when : "!D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 2.2846;
      when : "!D&!OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 2.29737;
      when : "!D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 2.24096;
      when : "!D&OE&!GATE&RESET_B&PGATE&NGATE";
    }
    leakage_power () {
      value : 2.31007;
      when : "D&!OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 3.21733;
      when : "D&!OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    leakage_power () {
      value : 2.27974;
      when : "D&OE&!GATE&RESET_B&PGATE&!NGATE";
    }
    leakage_power () {
      value : 3.16492;
      when : "D&OE&!GATE&RESET_B&!PGATE&!NGATE";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "OE";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0128661;
      rise_capacitance : 0.0128261;
      fall_capacitance : 0.0129061;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0501702, -0.0501189, -0.0501375");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0525354, 0.0524088, 0.0524595");
        }
      }
    }
    pin (OE) {
      direction : input;
      capacitance : 0.00558277;
      rise_capacitance : 0.00563517;
      fall_capacitance : 0.00553037;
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
            "0.15922" \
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
            "-0.158691" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0232529, -0.0232368, -0.0232803");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0236019, 0.0232893, 0.0233565");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0057385;
      rise_capacitance : 0.00573973;
      fall_capacitance : 0.00573727;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.258402" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0653715, 0.0763491, 0.142065");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.104578, 0.11422, 0.177357");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00485542;
      rise_capacitance : 0.00484857;
      fall_capacitance : 0.00486227;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.35");
          index_2 ("0.35");
          values ( \
            "-0.00105794" \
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
            "0.00158691" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.467874" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0162291, -0.0161896, -0.0161635");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0162967, 0.0162215, 0.0162036");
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
            "0.433941, 0.547167, 0.709096", \
            "0.444668, 0.557886, 0.719804", \
            "0.473333, 0.586515, 0.748372", \
            "0.540113, 0.653271, 0.815106", \
            "0.648896, 0.762136, 0.923861", \
            "0.802036, 0.915233, 1.07681", \
            "1.10604, 1.22011, 1.38148" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.112466, 0.256672, 0.484453", \
            "0.112528, 0.25668, 0.484437", \
            "0.113229, 0.2568, 0.48443", \
            "0.113281, 0.256767, 0.484332", \
            "0.113922, 0.256971, 0.484248", \
            "0.115245, 0.257312, 0.484211", \
            "0.119712, 0.259006, 0.484278" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.439994, 0.555471, 0.715118", \
            "0.448917, 0.56439, 0.724031", \
            "0.472431, 0.587923, 0.747512", \
            "0.525989, 0.641409, 0.800955", \
            "0.601337, 0.716672, 0.876129", \
            "0.691254, 0.80652, 0.965802", \
            "0.82437, 0.940229, 1.09944" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.11046, 0.237583, 0.438657", \
            "0.110559, 0.237616, 0.43867", \
            "0.111116, 0.237872, 0.438767", \
            "0.111324, 0.23798, 0.438873", \
            "0.112338, 0.238759, 0.439411", \
            "0.114141, 0.239951, 0.440163", \
            "0.119334, 0.243509, 0.442515" \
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
            "0.847368, 0.95874, 1.11773", \
            "0.896513, 1.00788, 1.16681", \
            "1.1012, 1.21256, 1.37152" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.111602, 0.25366, 0.47816", \
            "0.112333, 0.253864, 0.478183", \
            "0.112409, 0.253787, 0.478186" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.77314, 0.886642, 1.04342", \
            "0.820105, 0.933628, 1.09036", \
            "0.931227, 1.04475, 1.20148" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.110189, 0.235602, 0.433786", \
            "0.110908, 0.235791, 0.433869", \
            "0.110719, 0.235858, 0.433852" \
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
            "0.896104, 1.00748, 1.16647", \
            "0.968081, 1.07944, 1.23835", \
            "1.09771, 1.20905, 1.36795" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.111595, 0.253661, 0.47816", \
            "0.112213, 0.253842, 0.478217", \
            "0.112247, 0.253865, 0.478221" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.903672, 1.01717, 1.17391", \
            "0.976619, 1.09012, 1.24681", \
            "1.09615, 1.20967, 1.36636" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.110198, 0.235594, 0.43379", \
            "0.110908, 0.235825, 0.433864", \
            "0.110942, 0.235811, 0.433869" \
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
            "0.858483, 0.969864, 1.12886", \
            "0.960758, 1.07211, 1.23104", \
            "1.31551, 1.42691, 1.58585" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.111595, 0.253658, 0.478165", \
            "0.112294, 0.253839, 0.478222", \
            "0.112239, 0.253858, 0.478223" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.783387, 0.896861, 1.05359", \
            "0.808695, 0.922194, 1.07889", \
            "0.832949, 0.946467, 1.10318" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.110198, 0.235596, 0.433788", \
            "0.110942, 0.235813, 0.43387", \
            "0.110793, 0.235853, 0.43386" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.567691, 0.56292, 0.562545", \
            "0.566056, 0.56124, 0.56088", \
            "0.566461, 0.56142, 0.56109", \
            "0.574983, 0.569715, 0.56901", \
            "0.60535, 0.597705, 0.596175", \
            "0.666915, 0.655935, 0.65235", \
            "0.837165, 0.818325, 0.8103" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.487581, 0.484071, 0.48462", \
            "0.486214, 0.482661, 0.483195", \
            "0.486712, 0.482818, 0.483142", \
            "0.495996, 0.491607, 0.491695", \
            "0.526911, 0.520366, 0.519466", \
            "0.58885, 0.578892, 0.57633", \
            "0.757956, 0.740397, 0.733908" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.888384, 0.88044, 0.87744", \
            "0.894441, 0.88653, 0.88416", \
            "0.960009, 0.95163, 0.94959" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.88008, 0.870423, 0.867375", \
            "0.887247, 0.877263, 0.873954", \
            "0.949668, 0.939594, 0.936159" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.913323, 0.90537, 0.90186", \
            "0.924333, 0.91647, 0.91356", \
            "0.99369, 0.98532, 0.98307" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.954711, 0.945006, 0.94161", \
            "0.966498, 0.956406, 0.952704", \
            "1.03316, 1.02311, 1.01941" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.9108, 0.90279, 0.89964", \
            "0.916509, 0.90855, 0.90576", \
            "0.97386, 0.96624, 0.96447" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.885378, 0.875709, 0.873756", \
            "0.889779, 0.879798, 0.877143", \
            "0.939798, 0.929736, 0.926286" \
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
            "0.377867, 0.456107, 0.569404", \
            "0.38753, 0.465751, 0.579034", \
            "0.413603, 0.491727, 0.604941", \
            "0.475856, 0.553941, 0.66714", \
            "0.575449, 0.653512, 0.76667", \
            "0.712391, 0.790435, 0.903409", \
            "0.972536, 1.05101, 1.16357" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.080384, 0.183325, 0.345026", \
            "0.0805278, 0.183357, 0.345046", \
            "0.0814855, 0.183618, 0.345116", \
            "0.0816423, 0.183669, 0.34519", \
            "0.082583, 0.184068, 0.345446", \
            "0.0838641, 0.184599, 0.345763", \
            "0.0880178, 0.186243, 0.3466" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.34929, 0.427796, 0.539178", \
            "0.358408, 0.436905, 0.548275", \
            "0.383153, 0.461633, 0.572929", \
            "0.442966, 0.521479, 0.63277", \
            "0.534339, 0.61305, 0.724356", \
            "0.647655, 0.72679, 0.838175", \
            "0.83334, 0.913686, 1.02531" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0740862, 0.165486, 0.309068", \
            "0.074215, 0.165526, 0.309079", \
            "0.0751283, 0.16578, 0.309143", \
            "0.0754218, 0.165992, 0.309246", \
            "0.0770113, 0.166803, 0.309581", \
            "0.0793437, 0.168226, 0.310244", \
            "0.0846094, 0.171384, 0.312006" \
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
            "0.7999, 0.875859, 0.985249", \
            "0.847739, 0.923641, 1.03295", \
            "0.960041, 1.03596, 1.14527" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0778225, 0.175378, 0.329522", \
            "0.0788225, 0.175668, 0.329581", \
            "0.0787598, 0.175658, 0.329577" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.864085, 0.940853, 1.04875", \
            "0.913398, 0.990171, 1.09799", \
            "1.11775, 1.1945, 1.30232" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0726569, 0.159731, 0.296512", \
            "0.0735713, 0.160025, 0.296582", \
            "0.0735864, 0.16002, 0.29662" \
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
            "0.931722, 1.00768, 1.11708", \
            "1.00495, 1.08082, 1.19014", \
            "1.12449, 1.20038, 1.3097" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0778224, 0.175378, 0.329523", \
            "0.0789539, 0.17561, 0.32956", \
            "0.0789314, 0.175697, 0.329597" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.912823, 0.989593, 1.09749", \
            "0.984974, 1.06175, 1.16957", \
            "1.11461, 1.19138, 1.29922" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0726704, 0.159733, 0.296515", \
            "0.0736448, 0.159956, 0.296612", \
            "0.0736873, 0.159901, 0.296625" \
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
            "0.810853, 0.886811, 0.996198", \
            "0.836489, 0.912371, 1.02168", \
            "0.861447, 0.937323, 1.04664" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0778223, 0.175382, 0.329522", \
            "0.0789359, 0.175636, 0.329559", \
            "0.0789292, 0.175632, 0.329575" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.874252, 0.951017, 1.0589", \
            "0.97671, 1.05346, 1.16127", \
            "1.33077, 1.40748, 1.51528" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0727013, 0.159725, 0.296521", \
            "0.0736896, 0.159967, 0.296628", \
            "0.0735419, 0.160048, 0.296588" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.567691, 0.56292, 0.562545", \
            "0.566056, 0.56124, 0.56088", \
            "0.566461, 0.56142, 0.56109", \
            "0.574983, 0.569715, 0.56901", \
            "0.60535, 0.597705, 0.596175", \
            "0.666915, 0.655935, 0.65235", \
            "0.837165, 0.818325, 0.8103" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.487581, 0.484071, 0.48462", \
            "0.486214, 0.482661, 0.483195", \
            "0.486712, 0.482818, 0.483142", \
            "0.495996, 0.491607, 0.491695", \
            "0.526911, 0.520366, 0.519466", \
            "0.58885, 0.578892, 0.57633", \
            "0.757956, 0.740397, 0.733908" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.6288, 0.630255, 0.63291", \
            "0.636417, 0.637767, 0.6402", \
            "0.698988, 0.700218, 0.70278" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.625665, 0.629049, 0.632073", \
            "0.631668, 0.634671, 0.637536", \
            "0.696525, 0.699483, 0.702207" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.703974, 0.705426, 0.70803", \
            "0.715989, 0.71718, 0.71973", \
            "0.782955, 0.783972, 0.78645" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.650805, 0.654189, 0.657141", \
            "0.661764, 0.664689, 0.667455", \
            "0.730845, 0.73389, 0.736632" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.633909, 0.635364, 0.63801", \
            "0.638646, 0.639978, 0.64245", \
            "0.688281, 0.689553, 0.69207" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.647655, 0.651027, 0.654213", \
            "0.653262, 0.656325, 0.659286", \
            "0.71058, 0.713697, 0.716694" \
          );
        }
      }
    }
  }
}
