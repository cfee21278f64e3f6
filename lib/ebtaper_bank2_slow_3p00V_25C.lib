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
    cell_leakage_power : 4.76518;
    leakage_power () {
      value : 4.34586;
      when : "!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.3994;
      when : "D[0]&OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.28511;
      when : "D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.43246;
      when : "!D[0]&OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.43246;
      when : "!D[0]&OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.4964;
      when : "!D[0]&!OE[0]&!GATE[0]&RESET_B[0]&PGATE[0]&NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.34906;
      when : "D[0]&!OE[0]&!GATE[0]&RESET_B[0]&!PGATE[0]&!NGATE[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.42604;
      when : "D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.42621;
      when : "!D[0]&!OE[0]&GATE[0]&RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.4825;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 4.53604;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&!RESET_B[1]";
    }
    leakage_power () {
      value : 5.42175;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.5691;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.5691;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 4.63304;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&RESET_B[1]&PGATE[1]&NGATE[1]";
    }
    leakage_power () {
      value : 5.4857;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&!GATE[1]&RESET_B[1]&!PGATE[1]&!NGATE[1]";
    }
    leakage_power () {
      value : 4.56268;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.56285;
      when : "!D[0]&!OE[0]&GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&GATE[1]&RESET_B[1]";
    }
    leakage_power () {
      value : 4.61914;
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
      capacitance : 0.0132148;
      rise_capacitance : 0.0131744;
      fall_capacitance : 0.0132552;
      internal_power () {
        when : "PGATE&!NGATE";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0522048, -0.0521244, -0.0521943");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0546126, 0.0544674, 0.0545409");
        }
      }
    }
    bus (OE) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.0056564;
      rise_capacitance : 0.00570867;
      fall_capacitance : 0.00560413;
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
            "0.160807" \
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
            "-0.160278" \
          );
        }
      }
      internal_power () {
        when : "!GATE|!RESET_B";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0237797, -0.023752, -0.0238283");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0241664, 0.0238575, 0.0239144");
        }
      }
    }
    bus (GATE) {
      bus_type : bus2;
      direction : input;
      clock : true;
      capacitance : 0.00580892;
      rise_capacitance : 0.0058102;
      fall_capacitance : 0.00580763;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          index_1 ("0.35");
          values ( \
            "0.259989" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0657339, 0.0767595, 0.142599");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.105742, 0.115557, 0.178621");
        }
      }
    }
    bus (RESET_B) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.00491093;
      rise_capacitance : 0.004904;
      fall_capacitance : 0.00491787;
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
            "0.470254" \
          );
        }
      }
      internal_power () {
        when : "PGATE&!NGATE&(!GATE|!OE)";
        rise_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("-0.0165814, -0.0165664, -0.0165395");
        }
        fall_power (passive_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ("0.0166982, 0.0166179, 0.0165938");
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
            "0.431811, 0.539603, 0.692858", \
            "0.442567, 0.550353, 0.703599", \
            "0.47123, 0.57899, 0.732165", \
            "0.538038, 0.645781, 0.798931", \
            "0.647056, 0.754859, 0.907939", \
            "0.800736, 0.908514, 1.06146", \
            "1.10542, 1.21394, 1.36663" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108212, 0.243888, 0.458712", \
            "0.108296, 0.2439, 0.458718", \
            "0.109013, 0.244106, 0.458762", \
            "0.109091, 0.244118, 0.458744", \
            "0.109954, 0.244471, 0.4588", \
            "0.111228, 0.245008, 0.458967", \
            "0.11608, 0.247283, 0.459642" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.437371, 0.547719, 0.69925", \
            "0.446318, 0.556668, 0.708192", \
            "0.469836, 0.580217, 0.731696", \
            "0.523472, 0.633821, 0.78528", \
            "0.599226, 0.709569, 0.861009", \
            "0.689803, 0.800196, 0.951535", \
            "0.824228, 0.935249, 1.08652" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107064, 0.226623, 0.415629", \
            "0.107173, 0.226659, 0.415644", \
            "0.107798, 0.226885, 0.415731", \
            "0.107834, 0.226987, 0.415738", \
            "0.108713, 0.22748, 0.416044", \
            "0.110047, 0.228308, 0.416366", \
            "0.114645, 0.231052, 0.417753" \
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
            "0.852246, 0.959703, 1.11245", \
            "0.901351, 1.0088, 1.16148", \
            "1.10661, 1.21406, 1.36674" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108251, 0.243425, 0.457633", \
            "0.108974, 0.243627, 0.457683", \
            "0.108893, 0.24366, 0.457687" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.776746, 0.886752, 1.03779", \
            "0.823807, 0.933845, 1.08484", \
            "0.935794, 1.04581, 1.19681" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.10712, 0.226313, 0.414787", \
            "0.107705, 0.226581, 0.414845", \
            "0.10786, 0.226548, 0.414871" \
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
            "0.901527, 1.00899, 1.16174", \
            "0.973662, 1.08111, 1.2338", \
            "1.10385, 1.21129, 1.36398" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108263, 0.243429, 0.457631", \
            "0.109103, 0.243648, 0.457695", \
            "0.109098, 0.243642, 0.457656" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.90833, 1.01833, 1.16937", \
            "0.981435, 1.09148, 1.24247", \
            "1.10159, 1.21163, 1.36262" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107115, 0.226313, 0.414788", \
            "0.107792, 0.226576, 0.414869", \
            "0.107708, 0.22657, 0.414853" \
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
            "0.863236, 0.970698, 1.12345", \
            "0.965464, 1.07291, 1.22561", \
            "1.32108, 1.42855, 1.58125" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.108235, 0.24342, 0.457631", \
            "0.109101, 0.243652, 0.457693", \
            "0.109065, 0.243589, 0.457681" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.787089, 0.897088, 1.04812", \
            "0.812473, 0.922511, 1.0735", \
            "0.837412, 0.947442, 1.09844" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.107119, 0.226318, 0.41479", \
            "0.107711, 0.226585, 0.414861", \
            "0.107886, 0.226525, 0.414868" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.583825, 0.582945, 0.586515", \
            "0.582214, 0.581295, 0.584835", \
            "0.582681, 0.58164, 0.585195", \
            "0.591205, 0.589845, 0.59307", \
            "0.621835, 0.617655, 0.62013", \
            "0.6843, 0.67668, 0.67752", \
            "0.85737, 0.841755, 0.838275" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.502003, 0.50076, 0.503334", \
            "0.500668, 0.499378, 0.501927", \
            "0.501258, 0.499617, 0.501957", \
            "0.51048, 0.508287, 0.510535", \
            "0.541533, 0.537127, 0.538657", \
            "0.604371, 0.596442, 0.596598", \
            "0.776619, 0.7608, 0.757198" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.90774, 0.90369, 0.90666", \
            "0.913929, 0.90993, 0.9132", \
            "0.979509, 0.97509, 0.97875" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.902814, 0.895908, 0.896832", \
            "0.910038, 0.902736, 0.903441", \
            "0.972621, 0.965289, 0.965943" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.932616, 0.92859, 0.93132", \
            "0.943533, 0.93978, 0.94281", \
            "1.01329, 1.00893, 1.01235" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.978423, 0.971505, 0.972366", \
            "0.990213, 0.98277, 0.983334", \
            "1.05725, 1.04993, 1.05052" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.930207, 0.92616, 0.92904", \
            "0.935904, 0.93201, 0.93507", \
            "0.993399, 0.99003, 0.99363" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.14, 0.42, 0.84");
          values ( \
            "0.908325, 0.901407, 0.902979", \
            "0.912825, 0.905532, 0.906543", \
            "0.962919, 0.95562, 0.956265" \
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
            "0.378089, 0.453752, 0.562765", \
            "0.387791, 0.463438, 0.572443", \
            "0.413866, 0.489482, 0.598402", \
            "0.476261, 0.551811, 0.66071", \
            "0.57636, 0.651956, 0.760815", \
            "0.714137, 0.789901, 0.898616", \
            "0.975796, 1.05249, 1.16101" \
          );
        }
        rise_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0777018, 0.174941, 0.328478", \
            "0.0778401, 0.174973, 0.328491", \
            "0.0786395, 0.17527, 0.328582", \
            "0.0790145, 0.175239, 0.328543", \
            "0.0800238, 0.175708, 0.328756", \
            "0.0813409, 0.176459, 0.329031", \
            "0.086401, 0.178851, 0.329972" \
          );
        }
        cell_fall (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.349984, 0.426449, 0.533974", \
            "0.359143, 0.435599, 0.543114", \
            "0.383855, 0.460299, 0.567746", \
            "0.44363, 0.520074, 0.627504", \
            "0.535207, 0.611778, 0.71922", \
            "0.648785, 0.725694, 0.833213", \
            "0.834608, 0.912489, 1.02015" \
          );
        }
        fall_transition (slice_delay_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0722827, 0.159052, 0.295301", \
            "0.0724247, 0.159084, 0.295317", \
            "0.0732248, 0.159439, 0.29542", \
            "0.0734117, 0.159464, 0.295411", \
            "0.07491, 0.160223, 0.295755", \
            "0.0771777, 0.161572, 0.29643", \
            "0.0823845, 0.16448, 0.298101" \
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
            "0.807007, 0.882246, 0.990542", \
            "0.854973, 0.930136, 1.03835", \
            "0.968096, 1.0433, 1.15152" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0773282, 0.173511, 0.325648", \
            "0.0784444, 0.173765, 0.325726", \
            "0.0781764, 0.173792, 0.325722" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.871731, 0.94787, 1.05477", \
            "0.921006, 0.997141, 1.10397", \
            "1.12594, 1.20207, 1.3089" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.072257, 0.158147, 0.293167", \
            "0.0731197, 0.158493, 0.293279", \
            "0.0732983, 0.158336, 0.293247" \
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
            "0.939873, 1.01511, 1.12341", \
            "1.01332, 1.08846, 1.19669", \
            "1.13346, 1.20863, 1.31685" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0773291, 0.173506, 0.325648", \
            "0.0784741, 0.173797, 0.325731", \
            "0.078379, 0.173779, 0.325711" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.921004, 0.997145, 1.10404", \
            "0.993311, 1.06946, 1.17628", \
            "1.1235, 1.19965, 1.30646" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0722856, 0.158146, 0.293171", \
            "0.0731619, 0.158482, 0.293279", \
            "0.0732676, 0.15838, 0.293258" \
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
            "0.818049, 0.893289, 1.00158", \
            "0.843799, 0.918949, 1.02718", \
            "0.869396, 0.944596, 1.05281" \
          );
        }
        rise_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0773274, 0.173497, 0.325643", \
            "0.0784652, 0.173802, 0.325732", \
            "0.0783214, 0.17379, 0.325701" \
          );
        }
        cell_fall (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.881777, 0.957918, 1.06481", \
            "0.984189, 1.06034, 1.16715", \
            "1.33906, 1.41518, 1.52201" \
          );
        }
        fall_transition (slice_delay_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.0723044, 0.158152, 0.293173", \
            "0.0732041, 0.15846, 0.293272", \
            "0.0730724, 0.158485, 0.293277" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.583825, 0.582945, 0.586515", \
            "0.582214, 0.581295, 0.584835", \
            "0.582681, 0.58164, 0.585195", \
            "0.591205, 0.589845, 0.59307", \
            "0.621835, 0.617655, 0.62013", \
            "0.6843, 0.67668, 0.67752", \
            "0.85737, 0.841755, 0.838275" \
          );
        }
        fall_power (slice_energy_7x3) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.502003, 0.50076, 0.503334", \
            "0.500668, 0.499378, 0.501927", \
            "0.501258, 0.499617, 0.501957", \
            "0.51048, 0.508287, 0.510535", \
            "0.541533, 0.537127, 0.538657", \
            "0.604371, 0.596442, 0.596598", \
            "0.776619, 0.7608, 0.757198" \
          );
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.63951, 0.641724, 0.64554", \
            "0.6471, 0.649254, 0.65286", \
            "0.709707, 0.711669, 0.71559" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.634215, 0.638289, 0.642228", \
            "0.640164, 0.643923, 0.647688", \
            "0.705231, 0.708738, 0.7125" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.715584, 0.717822, 0.72159", \
            "0.727506, 0.729561, 0.73317", \
            "0.794799, 0.796581, 0.80034" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.659295, 0.663372, 0.667299", \
            "0.670155, 0.673785, 0.67758", \
            "0.739638, 0.743166, 0.746904" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.644754, 0.646989, 0.65076", \
            "0.649458, 0.651474, 0.65514", \
            "0.698871, 0.700899, 0.70491" \
          );
        }
        fall_power (slice_energy_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.05, 0.15, 0.3");
          values ( \
            "0.656208, 0.660282, 0.664308", \
            "0.661914, 0.665505, 0.669327", \
            "0.719289, 0.722964, 0.726753" \
          );
        }
      }
    }
  }
}
