/* ebtaper_slow_3p00V_25C: written by char/liberty.tcl (make lib) from the netlists of
   signoff extract; do not edit */
library (ebtaper_slow_3p00V_25C) {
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
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.06, 0.35, 1.5");
    index_2 ("0.06, 0.35, 1.5");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.06, 0.35, 1.5");
  }
  cell (ebtaper_inv_1) {
    area : 14.5152;
    cell_footprint : "inv";
    cell_leakage_power : 0.0664142;
    leakage_power () {
      value : 0.0442943;
      when : "!A";
    }
    leakage_power () {
      value : 0.0885341;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00479097;
      rise_capacitance : 0.004793;
      fall_capacitance : 0.00478893;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.033025, 0.0515971, 0.0982298, 0.200628, 0.427217, 0.879807, 1.72812", \
            "0.0452257, 0.0637366, 0.110316, 0.213165, 0.439683, 0.892438, 1.74082", \
            "0.062274, 0.0888752, 0.140482, 0.242801, 0.469349, 0.921566, 1.77004", \
            "0.089158, 0.125524, 0.196428, 0.311852, 0.537226, 0.988642, 1.83605", \
            "0.127562, 0.177793, 0.272756, 0.426602, 0.676801, 1.12605, 1.97143", \
            "0.181283, 0.249481, 0.377196, 0.577708, 0.903021, 1.38889, 2.23025", \
            "0.289455, 0.388537, 0.574394, 0.862399, 1.31244, 1.97987, 2.93323" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0261159, 0.0504896, 0.115589, 0.262112, 0.587726, 1.23895, 2.45991", \
            "0.0320986, 0.0522321, 0.115583, 0.262087, 0.587734, 1.239, 2.45986", \
            "0.0476982, 0.0710165, 0.123286, 0.262108, 0.587726, 1.23887, 2.45988", \
            "0.0723079, 0.101073, 0.162647, 0.282358, 0.587972, 1.23898, 2.45992", \
            "0.112168, 0.150425, 0.22564, 0.359852, 0.628721, 1.24006, 2.45992", \
            "0.171906, 0.224995, 0.322601, 0.483714, 0.769905, 1.31399, 2.46225", \
            "0.29902, 0.38005, 0.525957, 0.746201, 1.10601, 1.69001, 2.69115" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0336636, 0.0519742, 0.0978213, 0.198362, 0.420868, 0.865369, 1.69857", \
            "0.0437403, 0.0621903, 0.108032, 0.209038, 0.431285, 0.875835, 1.70893", \
            "0.0557811, 0.0825806, 0.134238, 0.234543, 0.456891, 0.900167, 1.732", \
            "0.0699212, 0.106875, 0.178958, 0.295332, 0.515738, 0.958596, 1.78984", \
            "0.0832822, 0.133691, 0.230384, 0.386933, 0.63917, 1.07814, 1.90724", \
            "0.0907654, 0.158391, 0.286994, 0.491596, 0.822406, 1.31087, 2.13278", \
            "0.0771441, 0.174166, 0.35859, 0.648745, 1.10799, 1.78739, 2.75451" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0222099, 0.0440268, 0.102339, 0.233591, 0.525296, 1.10859, 2.20235", \
            "0.0277232, 0.0456984, 0.102332, 0.233569, 0.525272, 1.10871, 2.20227", \
            "0.0447657, 0.0653539, 0.111074, 0.233573, 0.525261, 1.1086, 2.2023", \
            "0.0714166, 0.0996461, 0.155364, 0.258108, 0.526183, 1.10857, 2.20234", \
            "0.113435, 0.152579, 0.225937, 0.347481, 0.576549, 1.11174, 2.20229", \
            "0.1768, 0.231719, 0.330549, 0.485455, 0.743496, 1.20463, 2.20954", \
            "0.312951, 0.397469, 0.54723, 0.769484, 1.1162, 1.64563, 2.49277" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0334992, 0.0347739, 0.0359286, 0.03642, 0.036627, 0.036846, 0.036519", \
            "0.0333453, 0.0338583, 0.0349281, 0.035772, 0.036126, 0.036291, 0.036582", \
            "0.0367401, 0.0360642, 0.0356709, 0.035877, 0.036033, 0.036099, 0.036246", \
            "0.0466908, 0.0446799, 0.0419451, 0.039606, 0.038109, 0.036957, 0.036273", \
            "0.0685209, 0.0651126, 0.0594885, 0.053079, 0.047046, 0.042657, 0.039579", \
            "0.110971, 0.106241, 0.0974079, 0.085647, 0.072324, 0.060369, 0.051375", \
            "0.226269, 0.219833, 0.206811, 0.186552, 0.159387, 0.130131, 0.102891" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00864033, -0.00737763, -0.00617103, -0.00562485, -0.00519576, -0.00516519, -0.00493968", \
            "-0.00900114, -0.00831636, -0.00713892, -0.00616794, -0.00557529, -0.0052935, -0.00513582", \
            "-0.00578586, -0.00628233, -0.00642087, -0.00605625, -0.00557982, -0.00529284, -0.00515664", \
            "0.00425187, 0.00243949, -0.000104192, -0.00220701, -0.0034977, -0.00416832, -0.00453027", \
            "0.0262955, 0.0232895, 0.0179863, 0.0116877, 0.00582747, 0.0016503, -0.00101049", \
            "0.0690198, 0.0649422, 0.0569517, 0.0455301, 0.0321471, 0.0202525, 0.0112918", \
            "0.184743, 0.179337, 0.168003, 0.149508, 0.122931, 0.0932169, 0.0656304" \
          );
        }
      }
    }
  }
  cell (ebtaper_nand2_1) {
    area : 21.7728;
    cell_footprint : "nand2";
    cell_leakage_power : 0.0770654;
    leakage_power () {
      value : 0.0201141;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0599133;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.05246;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.175774;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0054625;
      rise_capacitance : 0.0054633;
      fall_capacitance : 0.0054617;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00532952;
      rise_capacitance : 0.0053381;
      fall_capacitance : 0.00532093;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0397828, 0.0590036, 0.106468, 0.209382, 0.436197, 0.88889, 1.73719", \
            "0.0521285, 0.0703708, 0.117868, 0.221525, 0.448552, 0.901558, 1.75011", \
            "0.0717866, 0.0968758, 0.147257, 0.250477, 0.477777, 0.930481, 1.77918", \
            "0.103038, 0.13688, 0.205295, 0.319072, 0.545201, 0.997218, 1.84502", \
            "0.149378, 0.19594, 0.286846, 0.437065, 0.684992, 1.13464, 1.98034", \
            "0.216382, 0.279686, 0.401818, 0.596549, 0.916077, 1.3988, 2.23995", \
            "0.356158, 0.448656, 0.626814, 0.906555, 1.3462, 2.00238, 2.94807" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0309301, 0.0552948, 0.12039, 0.266912, 0.592488, 1.24367, 2.46458", \
            "0.0344156, 0.0557497, 0.120391, 0.266905, 0.592523, 1.24371, 2.46465", \
            "0.051115, 0.07251, 0.126303, 0.266885, 0.592534, 1.24371, 2.46472", \
            "0.0766954, 0.104115, 0.164454, 0.28499, 0.592472, 1.24371, 2.46466", \
            "0.118669, 0.154748, 0.227781, 0.360499, 0.630909, 1.24452, 2.46466", \
            "0.181109, 0.231319, 0.326047, 0.484123, 0.76847, 1.31554, 2.46678", \
            "0.311761, 0.38892, 0.53159, 0.748614, 1.10289, 1.68376, 2.68936" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0411577, 0.0607094, 0.10986, 0.217633, 0.455988, 0.932051, 1.82437", \
            "0.0502774, 0.0691329, 0.118342, 0.226651, 0.46488, 0.941046, 1.8334", \
            "0.0618747, 0.0881045, 0.141443, 0.248955, 0.487221, 0.962234, 1.85423", \
            "0.0754481, 0.110844, 0.182716, 0.303437, 0.539419, 1.01377, 1.90426", \
            "0.0869616, 0.134759, 0.229738, 0.387625, 0.650656, 1.12043, 2.00819", \
            "0.0895143, 0.153349, 0.278834, 0.48272, 0.818685, 1.33055, 2.20992", \
            "0.0594904, 0.150856, 0.330034, 0.617177, 1.07717, 1.76696, 2.77318" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0319749, 0.0559878, 0.119956, 0.263799, 0.583403, 1.22255, 2.42081", \
            "0.0361294, 0.0569629, 0.119955, 0.263786, 0.583361, 1.22255, 2.42065", \
            "0.0527605, 0.0759373, 0.127465, 0.263802, 0.583354, 1.22259, 2.42079", \
            "0.0797154, 0.107953, 0.168612, 0.285848, 0.584007, 1.22258, 2.4208", \
            "0.124262, 0.16176, 0.236193, 0.368462, 0.630116, 1.22498, 2.42077", \
            "0.191798, 0.24368, 0.34137, 0.500763, 0.784093, 1.31021, 2.42661", \
            "0.336035, 0.41557, 0.56203, 0.784978, 1.14211, 1.71747, 2.68819" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.051817, 0.069975, 0.116311, 0.218639, 0.445193, 0.897829, 1.74612", \
            "0.0637485, 0.0817991, 0.128425, 0.231138, 0.457559, 0.91026, 1.75871", \
            "0.0901242, 0.111689, 0.158699, 0.261006, 0.487385, 0.939424, 1.78784", \
            "0.131594, 0.159892, 0.222034, 0.330874, 0.555834, 1.00687, 1.85404", \
            "0.196196, 0.233696, 0.313803, 0.455404, 0.697316, 1.14551, 1.99016", \
            "0.294584, 0.344508, 0.449385, 0.628307, 0.936038, 1.41196, 2.25125", \
            "0.512197, 0.583946, 0.733818, 0.983844, 1.39496, 2.03129, 2.96489" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0448386, 0.0692696, 0.134368, 0.28089, 0.606498, 1.25769, 2.47869", \
            "0.0462463, 0.0691783, 0.134373, 0.28089, 0.606505, 1.25773, 2.47877", \
            "0.0633265, 0.0827664, 0.139016, 0.280889, 0.606517, 1.25779, 2.47876", \
            "0.090442, 0.116518, 0.174399, 0.297327, 0.606481, 1.2578, 2.47862", \
            "0.134383, 0.167435, 0.238634, 0.369746, 0.643117, 1.25836, 2.47862", \
            "0.200763, 0.24556, 0.335131, 0.49183, 0.776163, 1.32742, 2.48064", \
            "0.340579, 0.40941, 0.541458, 0.749719, 1.10242, 1.68586, 2.69893" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0491827, 0.0687256, 0.117701, 0.225354, 0.463573, 0.93967, 1.83196", \
            "0.0544668, 0.073901, 0.123473, 0.231989, 0.470529, 0.946794, 1.83904", \
            "0.0606583, 0.0848052, 0.137851, 0.246065, 0.484858, 0.961163, 1.85395", \
            "0.0661086, 0.0977826, 0.163226, 0.281417, 0.518888, 0.994107, 1.88566", \
            "0.0642344, 0.106505, 0.191686, 0.335278, 0.592781, 1.06482, 1.95366", \
            "0.042986, 0.0991353, 0.211419, 0.395055, 0.701623, 1.2063, 2.0886", \
            "-0.0500141, 0.0300153, 0.190436, 0.449673, 0.865146, 1.49227, 2.4632" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0320013, 0.0559924, 0.119954, 0.263803, 0.583384, 1.22259, 2.42081", \
            "0.0349239, 0.0566774, 0.119959, 0.263788, 0.583393, 1.22246, 2.4208", \
            "0.0510293, 0.0713222, 0.125998, 0.263898, 0.583363, 1.22258, 2.42078", \
            "0.0816652, 0.103422, 0.158008, 0.280966, 0.585001, 1.22257, 2.42073", \
            "0.130857, 0.158817, 0.220623, 0.344483, 0.619324, 1.22687, 2.4208", \
            "0.203662, 0.242069, 0.32194, 0.46152, 0.736013, 1.28961, 2.43011", \
            "0.355872, 0.414638, 0.534093, 0.726544, 1.04607, 1.60006, 2.62111" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0405183, 0.0423714, 0.0442026, 0.045144, 0.04563, 0.045801, 0.045825", \
            "0.0396912, 0.0407406, 0.0426123, 0.044136, 0.044952, 0.045447, 0.04557", \
            "0.0425799, 0.0423039, 0.0426138, 0.043641, 0.044469, 0.044913, 0.0453", \
            "0.0527016, 0.0509688, 0.0486219, 0.046878, 0.046098, 0.045495, 0.045159", \
            "0.0756507, 0.0724932, 0.0670656, 0.060795, 0.055092, 0.051135, 0.04839", \
            "0.120588, 0.116173, 0.107535, 0.09561, 0.08193, 0.069798, 0.06078", \
            "0.242838, 0.236875, 0.22431, 0.203967, 0.175773, 0.144948, 0.116256" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00743364, -0.00620727, -0.00500199, -0.00446736, -0.00398478, -0.00391557, -0.00370065", \
            "-0.00803448, -0.00728724, -0.00605349, -0.00502578, -0.00438606, -0.00409329, -0.00390171", \
            "-0.00489909, -0.00528609, -0.00533676, -0.00491982, -0.00440421, -0.00408339, -0.00391443", \
            "0.00548394, 0.00376872, 0.00128441, -0.000831973, -0.00216856, -0.00287741, -0.00326343", \
            "0.0286578, 0.0257137, 0.0203933, 0.0139395, 0.00782286, 0.00339306, 0.000540795", \
            "0.0738087, 0.0697677, 0.0616767, 0.0499203, 0.0359514, 0.0233836, 0.0138201", \
            "0.196379, 0.190988, 0.179473, 0.160423, 0.132747, 0.101503, 0.0722481" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0546075, 0.0551604, 0.0556956, 0.055908, 0.056061, 0.056166, 0.056295", \
            "0.0535452, 0.0539808, 0.054717, 0.055218, 0.055431, 0.055626, 0.055815", \
            "0.0562098, 0.0557805, 0.0554745, 0.055515, 0.055446, 0.055344, 0.055467", \
            "0.0664896, 0.0648621, 0.0622659, 0.059784, 0.057975, 0.056532, 0.055647", \
            "0.0904254, 0.0876126, 0.0821652, 0.075189, 0.068313, 0.063177, 0.059559", \
            "0.137721, 0.133885, 0.125695, 0.113085, 0.097692, 0.0837, 0.073176", \
            "0.266855, 0.261796, 0.250371, 0.230451, 0.20013, 0.165393, 0.133014" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00703353, -0.00581097, -0.00471867, -0.00419004, -0.00384933, -0.00378435, -0.0035823", \
            "-0.00858291, -0.00756087, -0.00607257, -0.00494502, -0.00424077, -0.00392169, -0.00373929", \
            "-0.00644532, -0.0064521, -0.00600012, -0.00520107, -0.00446478, -0.00406794, -0.00383283", \
            "0.0036255, 0.00214115, 0.000133685, -0.00144425, -0.0023876, -0.0028758, -0.0030699", \
            "0.0277865, 0.0248374, 0.0196155, 0.0135008, 0.00781281, 0.00363429, 0.000854052", \
            "0.0753855, 0.0712281, 0.0629028, 0.0509604, 0.0370755, 0.0246658, 0.0150724", \
            "0.204906, 0.199309, 0.187282, 0.167404, 0.138764, 0.106885, 0.0771966" \
          );
        }
      }
    }
  }
  cell (ebtaper_nor2_1) {
    area : 21.7728;
    cell_footprint : "nor2";
    cell_leakage_power : 0.0929408;
    leakage_power () {
      value : 0.0741119;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.129147;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.115897;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.0526074;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00567377;
      rise_capacitance : 0.00567557;
      fall_capacitance : 0.00567197;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00586035;
      rise_capacitance : 0.00586283;
      fall_capacitance : 0.00585787;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0602634, 0.0828738, 0.140194, 0.266711, 0.546521, 1.10548, 2.1531", \
            "0.0665703, 0.0892607, 0.147296, 0.274607, 0.554665, 1.11394, 2.1618", \
            "0.0735154, 0.100202, 0.160663, 0.287857, 0.568482, 1.12787, 2.1758", \
            "0.0855157, 0.117768, 0.187209, 0.320816, 0.59947, 1.15798, 2.20603", \
            "0.0996689, 0.142211, 0.228451, 0.379706, 0.669586, 1.22324, 2.26744", \
            "0.109024, 0.165682, 0.278469, 0.464477, 0.78891, 1.35804, 2.39319", \
            "0.0967784, 0.177997, 0.339734, 0.599965, 1.02008, 1.67773, 2.75967" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0469402, 0.0763879, 0.15489, 0.331211, 0.72274, 1.50577, 2.97372", \
            "0.0489789, 0.0767693, 0.154894, 0.331208, 0.722763, 1.50574, 2.97358", \
            "0.0648312, 0.0892258, 0.159781, 0.331208, 0.722766, 1.50572, 2.97372", \
            "0.0939815, 0.118077, 0.186568, 0.34411, 0.723146, 1.50576, 2.97365", \
            "0.147145, 0.173826, 0.241061, 0.39441, 0.747899, 1.50741, 2.97373", \
            "0.225966, 0.260423, 0.340287, 0.495739, 0.837326, 1.5507, 2.97703", \
            "0.389611, 0.439966, 0.553233, 0.750992, 1.10668, 1.78949, 3.10833" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0687953, 0.0883188, 0.137577, 0.245139, 0.482005, 0.954173, 1.83872", \
            "0.0778417, 0.0974815, 0.147115, 0.255054, 0.491479, 0.963846, 1.84825", \
            "0.103723, 0.124273, 0.172795, 0.280331, 0.516909, 0.987891, 1.87189", \
            "0.142465, 0.170084, 0.23143, 0.341665, 0.576139, 1.0464, 1.92882", \
            "0.195944, 0.231821, 0.311325, 0.454348, 0.701806, 1.16728, 2.04698", \
            "0.270154, 0.316775, 0.41887, 0.599616, 0.914556, 1.40491, 2.27546", \
            "0.417606, 0.483227, 0.625741, 0.872991, 1.29236, 1.94839, 2.9162" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.051051, 0.0746647, 0.136842, 0.276268, 0.585989, 1.20531, 2.36634", \
            "0.0504905, 0.0745673, 0.136842, 0.276274, 0.586003, 1.20537, 2.36644", \
            "0.0646441, 0.0836467, 0.139316, 0.276265, 0.585998, 1.20538, 2.36642", \
            "0.0982299, 0.122583, 0.174945, 0.290996, 0.585954, 1.20539, 2.3664", \
            "0.148754, 0.181283, 0.24985, 0.370501, 0.623538, 1.20602, 2.36644", \
            "0.224663, 0.269078, 0.358663, 0.510633, 0.773539, 1.28106, 2.36888", \
            "0.386409, 0.455112, 0.588782, 0.799498, 1.14465, 1.68968, 2.61198" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0460271, 0.0690333, 0.126787, 0.253445, 0.533338, 1.09225, 2.13991", \
            "0.0562825, 0.0784412, 0.136329, 0.263618, 0.54363, 1.10285, 2.15064", \
            "0.0743959, 0.103199, 0.162499, 0.288988, 0.569004, 1.1276, 2.17559", \
            "0.102472, 0.139944, 0.217624, 0.350721, 0.628503, 1.18601, 2.23257", \
            "0.142148, 0.192753, 0.29333, 0.463786, 0.754453, 1.30756, 2.35108", \
            "0.19546, 0.263547, 0.396657, 0.612892, 0.976175, 1.54545, 2.58094", \
            "0.296394, 0.394824, 0.586691, 0.891796, 1.37954, 2.12405, 3.22085" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0467152, 0.0763397, 0.154892, 0.331213, 0.722743, 1.50573, 2.97364", \
            "0.0497989, 0.0762838, 0.154884, 0.3312, 0.722779, 1.50571, 2.97367", \
            "0.0679839, 0.0924274, 0.15943, 0.331197, 0.722739, 1.50577, 2.97363", \
            "0.0890648, 0.122292, 0.195831, 0.345277, 0.722755, 1.50569, 2.97365", \
            "0.132343, 0.172007, 0.257005, 0.416616, 0.751708, 1.50571, 2.9737", \
            "0.198804, 0.252001, 0.355808, 0.538561, 0.879992, 1.55812, 2.97367", \
            "0.339053, 0.419361, 0.570627, 0.8074, 1.21278, 1.90272, 3.14994" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0458309, 0.0661525, 0.116129, 0.223562, 0.460095, 0.932099, 1.81651", \
            "0.0561895, 0.0756397, 0.125687, 0.234213, 0.470901, 0.943219, 1.82762", \
            "0.0735228, 0.0988865, 0.150662, 0.258709, 0.496031, 0.96745, 1.85162", \
            "0.0936184, 0.129004, 0.200465, 0.31843, 0.553972, 1.02525, 1.90832", \
            "0.11671, 0.165157, 0.261153, 0.419075, 0.677199, 1.14447, 2.0255", \
            "0.139531, 0.205008, 0.333228, 0.539663, 0.875667, 1.37849, 2.25179", \
            "0.159893, 0.255146, 0.440701, 0.735307, 1.20188, 1.89324, 2.8833" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0289645, 0.0521103, 0.114004, 0.253327, 0.562981, 1.18232, 2.34343", \
            "0.0304262, 0.0520694, 0.114004, 0.25333, 0.562991, 1.18228, 2.34338", \
            "0.0473187, 0.067165, 0.118585, 0.253339, 0.562975, 1.18236, 2.34342", \
            "0.0755978, 0.103197, 0.159439, 0.271182, 0.562956, 1.18236, 2.34341", \
            "0.12037, 0.158561, 0.232149, 0.35625, 0.60415, 1.18328, 2.34341", \
            "0.187224, 0.241152, 0.340639, 0.497646, 0.762521, 1.26227, 2.34625", \
            "0.327196, 0.411038, 0.563682, 0.790955, 1.14357, 1.68741, 2.59765" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0640773, 0.0650142, 0.0659292, 0.066261, 0.066129, 0.066303, 0.065937", \
            "0.0624669, 0.0633597, 0.0646275, 0.065616, 0.065952, 0.066201, 0.066249", \
            "0.0636942, 0.063738, 0.0642108, 0.06504, 0.065799, 0.06627, 0.066342", \
            "0.0731781, 0.0716436, 0.0696597, 0.068163, 0.067359, 0.067155, 0.067272", \
            "0.0979092, 0.0946812, 0.0890895, 0.082782, 0.077061, 0.072996, 0.070626", \
            "0.147413, 0.142806, 0.133647, 0.120807, 0.106362, 0.093663, 0.084078", \
            "0.282676, 0.276429, 0.263061, 0.24111, 0.210153, 0.176757, 0.146046" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00141181, -0.00115961, -0.000921561, -0.000839769, -0.000614191, -0.000622252, -0.000342686", \
            "-0.00312927, -0.00277814, -0.0021933, -0.0016619, -0.00143471, -0.00113627, -0.00107272", \
            "-0.00162029, -0.00181845, -0.00190418, -0.00175644, -0.001465, -0.0012922, -0.00117398", \
            "0.00783618, 0.00652509, 0.00438498, 0.00229606, 0.00078764, -9.62405e-05, -0.000560321", \
            "0.0319305, 0.029416, 0.0244053, 0.0178157, 0.0112737, 0.00645408, 0.00337842", \
            "0.0808488, 0.0772896, 0.0694506, 0.0570777, 0.0416814, 0.0277358, 0.0172768", \
            "0.215722, 0.210996, 0.199931, 0.180025, 0.149194, 0.113347, 0.0800745" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0466989, 0.0479013, 0.0490194, 0.049551, 0.049833, 0.049725, 0.049455", \
            "0.0460083, 0.0466884, 0.0478908, 0.048873, 0.049257, 0.049464, 0.049536", \
            "0.0490218, 0.0485532, 0.0483963, 0.048786, 0.049131, 0.049206, 0.049335", \
            "0.0587409, 0.0569709, 0.0544695, 0.052335, 0.05103, 0.050121, 0.049434", \
            "0.0805686, 0.0773925, 0.0720255, 0.06576, 0.059847, 0.055617, 0.052749", \
            "0.123448, 0.118909, 0.110275, 0.098643, 0.085281, 0.073299, 0.064374", \
            "0.24043, 0.234165, 0.22122, 0.200898, 0.173562, 0.143871, 0.116205" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0104449, -0.00848391, -0.00629148, -0.00506949, -0.00445683, -0.00423117, -0.0040662", \
            "-0.0112644, -0.00993081, -0.00769935, -0.00573402, -0.00452913, -0.00398202, -0.00369432", \
            "-0.0091791, -0.00896151, -0.00798468, -0.00639876, -0.00495675, -0.00410022, -0.00368232", \
            "-9.99816e-05, -0.00127853, -0.00279294, -0.00363108, -0.00365592, -0.00341898, -0.00325524", \
            "0.0217093, 0.0192575, 0.0148014, 0.00955047, 0.00492324, 0.0018331, -6.0906e-05", \
            "0.0649053, 0.061413, 0.0542343, 0.0436716, 0.031236, 0.0203019, 0.01212", \
            "0.182579, 0.177917, 0.167664, 0.150202, 0.124399, 0.0951987, 0.0679773" \
          );
        }
      }
    }
  }
  cell (ebtaper_dlhrq_1) {
    area : 68.9472;
    cell_footprint : "dlhrq";
    cell_leakage_power : 0.334561;
    leakage_power () {
      value : 0.296505;
      when : "!D&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 0.297362;
      when : "!D&GATE&!RESET_B";
    }
    leakage_power () {
      value : 0.330244;
      when : "!D&GATE&RESET_B";
    }
    leakage_power () {
      value : 0.298262;
      when : "D&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 0.332396;
      when : "D&GATE&!RESET_B";
    }
    leakage_power () {
      value : 0.36869;
      when : "D&GATE&RESET_B";
    }
    leakage_power () {
      value : 0.314426;
      when : "!D&!GATE&RESET_B&!Q";
    }
    leakage_power () {
      value : 0.403594;
      when : "!D&!GATE&RESET_B&Q";
    }
    leakage_power () {
      value : 0.354068;
      when : "D&!GATE&RESET_B&!Q";
    }
    leakage_power () {
      value : 0.350059;
      when : "D&!GATE&RESET_B&Q";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00501072;
      rise_capacitance : 0.00502167;
      fall_capacitance : 0.00499977;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "0.0395508, -0.0443848, -0.222363", \
            "0.0912354, 0.00740558, -0.182434", \
            "0.195996, 0.112651, -0.0805664" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "0.157617, 0.113839, 0.0351563", \
            "0.206307, 0.15922, 0.0677898", \
            "0.394629, 0.34194, 0.246094" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "-0.0146484, 0.0678101, 0.243457", \
            "-0.0620565, 0.0216878, 0.210348", \
            "-0.144141, -0.0618084, 0.133301" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "-0.141504, -0.101921, -0.028125", \
            "-0.189457, -0.148112, -0.0608115", \
            "-0.372656, -0.327983, -0.240234" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00508833;
      rise_capacitance : 0.00509317;
      fall_capacitance : 0.0050835;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ( \
            "0.180469, 0.247029, 0.362549" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00434347;
      rise_capacitance : 0.00433827;
      fall_capacitance : 0.00434867;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "0.0574219, -0.027124, -0.207422", \
            "0.0863037, 0.00211588, -0.185425", \
            "0.121289, 0.0368856, -0.155273" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "-0.0307617, 0.0517822, 0.229395", \
            "-0.0571249, 0.0253905, 0.211345", \
            "-0.0703125, 0.0119629, 0.200684" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ( \
            "0.21709, 0.392496, 0.862793" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.198965, 0.226356, 0.285141, 0.398855, 0.630234, 1.08423, 1.93298", \
            "0.203941, 0.231334, 0.29017, 0.40403, 0.635075, 1.08919, 1.93786", \
            "0.217333, 0.244687, 0.303427, 0.417263, 0.648713, 1.10253, 1.95151", \
            "0.249305, 0.277235, 0.336611, 0.450527, 0.681811, 1.1351, 1.98245", \
            "0.294717, 0.324197, 0.385375, 0.501079, 0.733702, 1.1874, 2.03504", \
            "0.345826, 0.378644, 0.444322, 0.56408, 0.798341, 1.25344, 2.10153", \
            "0.402278, 0.442119, 0.518668, 0.651207, 0.89693, 1.36058, 2.21223" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0466719, 0.072377, 0.136741, 0.277651, 0.59362, 1.24041, 2.46106", \
            "0.0466674, 0.0723738, 0.136746, 0.277667, 0.593658, 1.24045, 2.46106", \
            "0.0466764, 0.072404, 0.136795, 0.277691, 0.593661, 1.24046, 2.46103", \
            "0.0492264, 0.0750382, 0.138934, 0.278673, 0.593912, 1.24049, 2.46105", \
            "0.055214, 0.0809895, 0.144682, 0.283577, 0.59655, 1.24099, 2.46103", \
            "0.066092, 0.092738, 0.156658, 0.292987, 0.601775, 1.24383, 2.46226", \
            "0.0883304, 0.118578, 0.185876, 0.322518, 0.626777, 1.26056, 2.4699" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.246245, 0.277782, 0.34263, 0.459139, 0.687492, 1.13275, 1.96607", \
            "0.251693, 0.283224, 0.348143, 0.464715, 0.692846, 1.13812, 1.97158", \
            "0.263718, 0.295207, 0.360037, 0.476617, 0.70519, 1.1508, 1.98429", \
            "0.300562, 0.332218, 0.396912, 0.513261, 0.741571, 1.18675, 2.01944", \
            "0.371676, 0.404733, 0.471542, 0.589642, 0.818725, 1.2638, 2.09606", \
            "0.48872, 0.524922, 0.596639, 0.718888, 0.949451, 1.39515, 2.22722", \
            "0.728889, 0.772066, 0.856025, 0.992602, 1.23723, 1.6897, 2.52273" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0545903, 0.0803708, 0.138979, 0.259268, 0.535251, 1.11169, 2.20429", \
            "0.0545907, 0.08037, 0.138985, 0.25927, 0.535318, 1.11165, 2.20444", \
            "0.0545833, 0.0803761, 0.139023, 0.259302, 0.535316, 1.11166, 2.20442", \
            "0.0564093, 0.0819889, 0.140077, 0.259869, 0.535469, 1.11173, 2.20443", \
            "0.0613923, 0.0878916, 0.146386, 0.264775, 0.537639, 1.11208, 2.20447", \
            "0.0725428, 0.100848, 0.160309, 0.275411, 0.543022, 1.11436, 2.20499", \
            "0.0967355, 0.130437, 0.195629, 0.312075, 0.573241, 1.13009, 2.20978" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.322826, 0.350207, 0.408979, 0.523029, 0.755114, 1.20984, 2.05842", \
            "0.332223, 0.359606, 0.418417, 0.532472, 0.76423, 1.21887, 2.06747", \
            "0.357811, 0.385195, 0.44402, 0.558177, 0.790403, 1.24422, 2.09276", \
            "0.402588, 0.429973, 0.488789, 0.602856, 0.834616, 1.28734, 2.13422", \
            "0.457512, 0.4849, 0.543724, 0.657757, 0.889346, 1.34196, 2.18857", \
            "0.520501, 0.547876, 0.606705, 0.720734, 0.952244, 1.40522, 2.2502", \
            "0.605328, 0.63263, 0.691416, 0.805441, 1.03685, 1.48993, 2.33462" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0466644, 0.072386, 0.136914, 0.277943, 0.593745, 1.24045, 2.46104", \
            "0.0466649, 0.0723856, 0.136921, 0.277942, 0.59374, 1.24043, 2.46103", \
            "0.0466621, 0.0723876, 0.136928, 0.277939, 0.593722, 1.24043, 2.46107", \
            "0.0466533, 0.0723791, 0.136909, 0.277932, 0.593716, 1.24046, 2.46093", \
            "0.0466243, 0.0723621, 0.136899, 0.277934, 0.593731, 1.2405, 2.46092", \
            "0.0464689, 0.0722416, 0.136837, 0.277905, 0.593755, 1.24038, 2.46107", \
            "0.045985, 0.0718707, 0.136619, 0.277791, 0.593703, 1.24042, 2.46091" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.289811, 0.321404, 0.386387, 0.503032, 0.731871, 1.1778, 2.01103", \
            "0.299427, 0.331022, 0.396049, 0.512714, 0.741225, 1.18721, 2.02026", \
            "0.324332, 0.355925, 0.420948, 0.537647, 0.766184, 1.21065, 2.04312", \
            "0.369955, 0.401499, 0.466443, 0.583128, 0.811738, 1.25699, 2.08818", \
            "0.427603, 0.459163, 0.524077, 0.640744, 0.869385, 1.31478, 2.14633", \
            "0.496971, 0.528736, 0.5938, 0.710532, 0.939069, 1.38446, 2.21596", \
            "0.5961, 0.62901, 0.695216, 0.812561, 1.04123, 1.48649, 2.31806" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0539492, 0.0796479, 0.13838, 0.259001, 0.535241, 1.1117, 2.20436", \
            "0.0539431, 0.0796418, 0.138377, 0.259004, 0.535178, 1.1116, 2.20438", \
            "0.053912, 0.0796139, 0.138359, 0.258998, 0.535229, 1.11159, 2.20435", \
            "0.0539906, 0.0797013, 0.138454, 0.259049, 0.535243, 1.1116, 2.20438", \
            "0.0545453, 0.0802608, 0.138925, 0.25938, 0.535374, 1.11173, 2.20435", \
            "0.0562498, 0.081888, 0.140242, 0.260154, 0.535619, 1.11169, 2.20448", \
            "0.0614904, 0.087098, 0.14455, 0.262874, 0.536891, 1.11228, 2.20452" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.208584, 0.236095, 0.295069, 0.409037, 0.640627, 1.09489, 1.9438", \
            "0.215056, 0.242553, 0.301562, 0.415554, 0.646811, 1.10111, 1.95016", \
            "0.223722, 0.251167, 0.310091, 0.424139, 0.655881, 1.10997, 1.95936", \
            "0.238869, 0.266776, 0.326159, 0.440226, 0.671774, 1.12561, 1.97371", \
            "0.252867, 0.28251, 0.344269, 0.460721, 0.693283, 1.14719, 1.99524", \
            "0.24572, 0.279013, 0.346092, 0.468705, 0.704271, 1.15872, 2.00719", \
            "0.140562, 0.181362, 0.260091, 0.398646, 0.648796, 1.11469, 1.96715" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0466681, 0.0723767, 0.136714, 0.277602, 0.593634, 1.24046, 2.46094", \
            "0.0466697, 0.0723765, 0.136716, 0.277609, 0.593628, 1.24045, 2.46102", \
            "0.046672, 0.0723893, 0.136742, 0.277632, 0.593653, 1.24045, 2.46107", \
            "0.0487018, 0.0744759, 0.138407, 0.278396, 0.593846, 1.24035, 2.46104", \
            "0.0545667, 0.0807113, 0.144982, 0.283581, 0.596028, 1.24083, 2.46091", \
            "0.0660826, 0.0933567, 0.159007, 0.296228, 0.60243, 1.24277, 2.46164", \
            "0.0898408, 0.120916, 0.191033, 0.331174, 0.63272, 1.26328, 2.47045" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.244578, 0.279574, 0.348575, 0.467249, 0.696478, 1.14186, 1.97501", \
            "0.255594, 0.290591, 0.359643, 0.478386, 0.706982, 1.15231, 1.98538", \
            "0.285256, 0.320242, 0.389264, 0.508085, 0.737109, 1.18174, 2.01371", \
            "0.358073, 0.392783, 0.461408, 0.579971, 0.809052, 1.25413, 2.08592", \
            "0.491788, 0.528671, 0.599377, 0.718411, 0.946893, 1.39159, 2.22367", \
            "0.692614, 0.733301, 0.809711, 0.933279, 1.16304, 1.60743, 2.43936", \
            "1.1398, 1.18734, 1.27514, 1.40964, 1.64401, 2.08735, 2.9191" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0629406, 0.090136, 0.147424, 0.264166, 0.537215, 1.11202, 2.20431", \
            "0.0629368, 0.0901288, 0.147421, 0.264148, 0.537198, 1.11212, 2.2043", \
            "0.06291, 0.090115, 0.147438, 0.26417, 0.537208, 1.11206, 2.20423", \
            "0.0627417, 0.0901504, 0.147654, 0.26436, 0.537271, 1.11211, 2.20432", \
            "0.0726213, 0.100006, 0.155392, 0.268358, 0.538357, 1.11228, 2.20435", \
            "0.0863568, 0.115877, 0.171778, 0.280518, 0.543725, 1.11367, 2.20436", \
            "0.113572, 0.147559, 0.206394, 0.309783, 0.558596, 1.11877, 2.20659" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0912363, 0.0903561, 0.0898413, 0.08991, 0.090417, 0.090855, 0.091161", \
            "0.0903954, 0.0894963, 0.0890631, 0.08934, 0.08967, 0.090312, 0.090297", \
            "0.0906714, 0.0897459, 0.089229, 0.089421, 0.090063, 0.090924, 0.090987", \
            "0.0974193, 0.0961851, 0.0951858, 0.094923, 0.095211, 0.09501, 0.095118", \
            "0.118005, 0.116203, 0.114367, 0.113226, 0.112947, 0.113013, 0.113196", \
            "0.163398, 0.160711, 0.157679, 0.155169, 0.153684, 0.153171, 0.152757", \
            "0.290781, 0.286581, 0.281217, 0.276183, 0.272007, 0.269598, 0.267936" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.129513, 0.128089, 0.126916, 0.126541, 0.126267, 0.126259, 0.125836", \
            "0.128377, 0.126937, 0.125757, 0.125274, 0.125066, 0.124621, 0.124341", \
            "0.127919, 0.126465, 0.125233, 0.124735, 0.124683, 0.124876, 0.124178", \
            "0.134125, 0.132477, 0.130875, 0.130042, 0.129835, 0.12984, 0.129544", \
            "0.154752, 0.15271, 0.150417, 0.148845, 0.148121, 0.147988, 0.148055", \
            "0.201917, 0.199218, 0.195741, 0.192794, 0.1909, 0.190292, 0.189285", \
            "0.331353, 0.327594, 0.321972, 0.316374, 0.311646, 0.308826, 0.306825" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.164754, 0.16384, 0.163309, 0.163407, 0.164112, 0.164457, 0.164598", \
            "0.163282, 0.162376, 0.161899, 0.162048, 0.162675, 0.163152, 0.163116", \
            "0.164454, 0.163545, 0.163057, 0.163278, 0.164046, 0.16476, 0.165066", \
            "0.173353, 0.172442, 0.171951, 0.172149, 0.172995, 0.173574, 0.174138", \
            "0.195828, 0.194921, 0.194436, 0.194598, 0.195207, 0.196086, 0.195864", \
            "0.241045, 0.240157, 0.2397, 0.239889, 0.240441, 0.241188, 0.240546", \
            "0.364071, 0.36324, 0.362847, 0.36309, 0.363621, 0.364506, 0.36366" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.157445, 0.156158, 0.155256, 0.155074, 0.15521, 0.154425, 0.154154", \
            "0.156092, 0.154795, 0.153878, 0.153664, 0.153799, 0.152928, 0.15316", \
            "0.157045, 0.155759, 0.154829, 0.15458, 0.15491, 0.154482, 0.154508", \
            "0.165881, 0.164555, 0.163554, 0.163262, 0.163721, 0.16334, 0.164116", \
            "0.18889, 0.187478, 0.186323, 0.185896, 0.186002, 0.186516, 0.185829", \
            "0.236377, 0.234784, 0.233323, 0.232625, 0.232545, 0.23253, 0.232488", \
            "0.367245, 0.365268, 0.363177, 0.361848, 0.361335, 0.361353, 0.361077" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0963654, 0.0955266, 0.0951684, 0.095643, 0.095973, 0.096516, 0.096825", \
            "0.0958164, 0.0949365, 0.0945429, 0.094794, 0.095337, 0.096048, 0.096144", \
            "0.0955917, 0.0946728, 0.0941916, 0.094452, 0.095139, 0.095871, 0.095958", \
            "0.0998763, 0.0987156, 0.0978477, 0.097719, 0.098016, 0.098178, 0.098241", \
            "0.115563, 0.113852, 0.112189, 0.111267, 0.111129, 0.111447, 0.111606", \
            "0.15289, 0.150265, 0.147344, 0.145041, 0.143745, 0.143319, 0.143352", \
            "0.261024, 0.256956, 0.251553, 0.246591, 0.24261, 0.240351, 0.238878" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.152755, 0.15104, 0.149425, 0.148519, 0.14806, 0.147989, 0.147061", \
            "0.151673, 0.149937, 0.148267, 0.147296, 0.146803, 0.146411, 0.145747", \
            "0.151801, 0.150042, 0.148316, 0.147335, 0.146854, 0.146332, 0.145573", \
            "0.156766, 0.154899, 0.152911, 0.151669, 0.151137, 0.150937, 0.150658", \
            "0.176952, 0.174496, 0.171458, 0.169018, 0.167624, 0.167656, 0.166825", \
            "0.217641, 0.214528, 0.210253, 0.206281, 0.203341, 0.201989, 0.200698", \
            "0.329544, 0.325476, 0.319152, 0.312444, 0.306378, 0.302331, 0.300102" \
          );
        }
      }
    }
  }
  cell (ebtaper_tap) {
    area : 14.5152;
    dont_touch : true;
    dont_use : true;
  }
  cell (ebtaper_fill_1) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
  }
  cell (ebtaper_fill_2) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
  }
  cell (ebtaper_endcap) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
  }
}
