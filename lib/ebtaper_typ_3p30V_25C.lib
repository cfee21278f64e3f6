/* ebtaper_typ_3p30V_25C: written by char/liberty.tcl (make lib) from the netlists of
   signoff extract; do not edit */
library (ebtaper_typ_3p30V_25C) {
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
    cell_leakage_power : 0.516687;
    leakage_power () {
      value : 0.277029;
      when : "!A";
    }
    leakage_power () {
      value : 0.756346;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00500408;
      rise_capacitance : 0.005006;
      fall_capacitance : 0.00500215;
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
            "0.0262336, 0.0400751, 0.0749737, 0.151458, 0.320548, 0.658169, 1.29093", \
            "0.0371389, 0.0527435, 0.0871111, 0.163656, 0.332543, 0.670308, 1.30303", \
            "0.0522082, 0.0741376, 0.117114, 0.193169, 0.36146, 0.698428, 1.33099", \
            "0.0751938, 0.106114, 0.164838, 0.260569, 0.428851, 0.763877, 1.39494", \
            "0.107501, 0.150576, 0.231298, 0.358571, 0.565702, 0.900191, 1.52745", \
            "0.152636, 0.210974, 0.320315, 0.490284, 0.758597, 1.15964, 1.78398", \
            "0.244221, 0.328129, 0.486726, 0.733146, 1.115, 1.66657, 2.45747" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0191842, 0.0372893, 0.0855374, 0.194104, 0.43543, 0.918043, 1.82267", \
            "0.0279124, 0.0413079, 0.0855076, 0.194089, 0.435383, 0.917876, 1.82252", \
            "0.0425078, 0.0604924, 0.0986765, 0.195727, 0.435391, 0.918008, 1.82271", \
            "0.0687339, 0.0923512, 0.140076, 0.226829, 0.440949, 0.918002, 1.8227", \
            "0.110319, 0.143984, 0.205923, 0.310077, 0.502677, 0.931402, 1.82265", \
            "0.173893, 0.221575, 0.307156, 0.43791, 0.66078, 1.04487, 1.85043", \
            "0.315007, 0.387167, 0.518335, 0.711761, 1.00529, 1.4588, 2.17785" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0280886, 0.0431598, 0.0810816, 0.164092, 0.347413, 0.713504, 1.3996", \
            "0.0366908, 0.0531211, 0.090425, 0.173448, 0.356359, 0.722468, 1.40858", \
            "0.0460834, 0.0691935, 0.114864, 0.197061, 0.379418, 0.744191, 1.42942", \
            "0.0569223, 0.0886746, 0.150439, 0.252504, 0.434073, 0.796867, 1.48009", \
            "0.0657315, 0.109057, 0.192074, 0.326128, 0.5474, 0.908102, 1.58691", \
            "0.067624, 0.125414, 0.235776, 0.411333, 0.694631, 1.12391, 1.79702", \
            "0.0455492, 0.127376, 0.284476, 0.533238, 0.927288, 1.50877, 2.35281" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0182718, 0.0364828, 0.0850743, 0.194455, 0.437512, 0.923678, 1.83481", \
            "0.0262733, 0.040011, 0.0850501, 0.194448, 0.437537, 0.923589, 1.83481", \
            "0.0417275, 0.0599973, 0.0984769, 0.196098, 0.437529, 0.923665, 1.83498", \
            "0.0691571, 0.093986, 0.142589, 0.229265, 0.443562, 0.9237, 1.83491", \
            "0.113227, 0.148556, 0.21297, 0.318509, 0.510078, 0.938672, 1.83497", \
            "0.181466, 0.231496, 0.320398, 0.455565, 0.680399, 1.06127, 1.86641", \
            "0.334192, 0.410682, 0.546921, 0.746842, 1.04968, 1.50783, 2.22257" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0417463, 0.0432488, 0.0448404, 0.0455367, 0.0460812, 0.0462825, 0.046299", \
            "0.0433557, 0.0434049, 0.044157, 0.044946, 0.0454047, 0.0457281, 0.045573", \
            "0.0518107, 0.0500323, 0.0480793, 0.0469392, 0.0461307, 0.0457314, 0.045507", \
            "0.0738421, 0.0701095, 0.0643035, 0.0582945, 0.0532818, 0.0494043, 0.047355", \
            "0.120339, 0.114806, 0.104644, 0.0916245, 0.0777117, 0.0660726, 0.057387", \
            "0.209368, 0.20219, 0.187833, 0.166406, 0.139557, 0.112801, 0.090321", \
            "0.449302, 0.440038, 0.420446, 0.38774, 0.338801, 0.281038, 0.222519" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0120574, -0.010561, -0.0089269, -0.00802138, -0.00740864, -0.00725816, -0.00709514", \
            "-0.0107059, -0.0104439, -0.00951205, -0.00842065, -0.00774712, -0.00756064, -0.00727994", \
            "-0.00240264, -0.00394928, -0.00561733, -0.00650265, -0.00676467, -0.00686529, -0.00698209", \
            "0.0196824, 0.0163175, 0.0108298, 0.0050718, 0.000378004, -0.00263926, -0.00448976", \
            "0.0663247, 0.0613671, 0.0519377, 0.0392327, 0.0254842, 0.0142106, 0.0062618", \
            "0.155556, 0.149168, 0.136094, 0.115815, 0.0891604, 0.06243, 0.0401026", \
            "0.395799, 0.387648, 0.370082, 0.340098, 0.293582, 0.236031, 0.176957" \
          );
        }
      }
    }
  }
  cell (ebtaper_nand2_1) {
    area : 21.7728;
    cell_footprint : "nand2";
    cell_leakage_power : 0.567822;
    leakage_power () {
      value : 0.069714;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.393159;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.297276;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.51114;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00571486;
      rise_capacitance : 0.00571545;
      fall_capacitance : 0.00571427;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00558689;
      rise_capacitance : 0.00559479;
      fall_capacitance : 0.005579;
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
            "0.0315166, 0.0458415, 0.0813998, 0.158314, 0.327598, 0.665302, 1.29807", \
            "0.0434505, 0.0578643, 0.092968, 0.170176, 0.339489, 0.677472, 1.31039", \
            "0.0604921, 0.0811055, 0.122836, 0.199131, 0.368056, 0.70543, 1.33826", \
            "0.0873606, 0.116173, 0.172805, 0.266865, 0.435105, 0.770667, 1.40201", \
            "0.126414, 0.166503, 0.244073, 0.368434, 0.572949, 0.907065, 1.53457", \
            "0.182645, 0.237084, 0.34211, 0.507948, 0.771601, 1.16861, 1.7921", \
            "0.300228, 0.379142, 0.531945, 0.772381, 1.14733, 1.69047, 2.47292" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0227475, 0.0408087, 0.0890451, 0.197593, 0.438934, 0.921501, 1.82616", \
            "0.028544, 0.0431492, 0.0890306, 0.197599, 0.438905, 0.921383, 1.8262", \
            "0.0448278, 0.0620564, 0.100013, 0.198595, 0.438922, 0.921489, 1.8262", \
            "0.0726797, 0.0950073, 0.141387, 0.227799, 0.443576, 0.92155, 1.82621", \
            "0.116876, 0.14887, 0.209003, 0.311025, 0.503165, 0.933734, 1.82621", \
            "0.183615, 0.229335, 0.313241, 0.441651, 0.660783, 1.04431, 1.85252", \
            "0.328799, 0.399013, 0.529086, 0.721931, 1.01208, 1.45798, 2.17394" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0342802, 0.0504767, 0.0912826, 0.18051, 0.377407, 0.770497, 1.5072", \
            "0.04223, 0.0587622, 0.0989927, 0.188291, 0.385025, 0.778198, 1.5149", \
            "0.0514878, 0.0741043, 0.12101, 0.208955, 0.404878, 0.796913, 1.53308", \
            "0.0622373, 0.0926948, 0.15421, 0.259341, 0.45347, 0.843059, 1.57685", \
            "0.0699539, 0.11122, 0.192973, 0.328036, 0.556776, 0.942555, 1.67117", \
            "0.0683208, 0.123217, 0.231386, 0.406764, 0.694047, 1.13942, 1.85969", \
            "0.0337374, 0.111429, 0.264983, 0.512271, 0.908076, 1.49803, 2.3692" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0270884, 0.0472678, 0.10104, 0.221939, 0.490649, 1.02804, 2.0352", \
            "0.0334772, 0.049974, 0.101047, 0.221974, 0.490614, 1.02798, 2.03526", \
            "0.0488988, 0.0689879, 0.112835, 0.223154, 0.490608, 1.02803, 2.0353", \
            "0.0770989, 0.101708, 0.153873, 0.253428, 0.495592, 1.02804, 2.0352", \
            "0.123916, 0.157761, 0.222925, 0.336374, 0.55659, 1.04067, 2.03514", \
            "0.196323, 0.24377, 0.331917, 0.470841, 0.714339, 1.15332, 2.06215", \
            "0.356649, 0.429232, 0.563236, 0.764733, 1.07696, 1.56911, 2.39009" \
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
            "0.0404209, 0.0540434, 0.0887044, 0.16511, 0.334159, 0.671784, 1.30452", \
            "0.0530636, 0.0662749, 0.100828, 0.177298, 0.346109, 0.683814, 1.3166", \
            "0.0765657, 0.0939579, 0.131607, 0.207064, 0.375207, 0.711921, 1.34459", \
            "0.114921, 0.138153, 0.188244, 0.276993, 0.443311, 0.777965, 1.4086", \
            "0.174953, 0.206419, 0.272823, 0.387101, 0.584238, 0.915775, 1.54211", \
            "0.268022, 0.310032, 0.39818, 0.546555, 0.794671, 1.18176, 1.80183", \
            "0.479338, 0.539277, 0.665161, 0.875464, 1.21748, 1.73144, 2.49525" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0343192, 0.0524588, 0.100755, 0.20936, 0.450703, 0.93334, 1.83778", \
            "0.0378275, 0.0538374, 0.100747, 0.209353, 0.450645, 0.93327, 1.83792", \
            "0.05593, 0.0716233, 0.110208, 0.210132, 0.450634, 0.933341, 1.83782", \
            "0.0862423, 0.106364, 0.150846, 0.237511, 0.454983, 0.933223, 1.83795", \
            "0.135317, 0.163043, 0.218946, 0.318913, 0.512211, 0.9452, 1.83799", \
            "0.210483, 0.249937, 0.325976, 0.448356, 0.665483, 1.05236, 1.86379", \
            "0.375295, 0.437098, 0.554639, 0.73358, 1.01154, 1.45472, 2.17612" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0407891, 0.0570987, 0.0978748, 0.187015, 0.383851, 0.776915, 1.51361", \
            "0.0443823, 0.0610703, 0.101817, 0.191483, 0.388658, 0.781884, 1.51862", \
            "0.0480248, 0.0686007, 0.113699, 0.202829, 0.399386, 0.792705, 1.52911", \
            "0.049651, 0.0765289, 0.132226, 0.231958, 0.42783, 0.818243, 1.55351", \
            "0.0407736, 0.0765681, 0.149507, 0.272303, 0.489448, 0.878114, 1.60763", \
            "0.00835298, 0.0554641, 0.15136, 0.309531, 0.571969, 0.99726, 1.72244", \
            "-0.108839, -0.0428618, 0.0925752, 0.314946, 0.673829, 1.21272, 2.03171" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.027135, 0.0472712, 0.101043, 0.221971, 0.490625, 1.02804, 2.03527", \
            "0.0320426, 0.0495104, 0.101086, 0.221963, 0.490668, 1.02804, 2.0351", \
            "0.0491989, 0.0657607, 0.110492, 0.223612, 0.490643, 1.02801, 2.0351", \
            "0.0817904, 0.100464, 0.14574, 0.246672, 0.495949, 1.02801, 2.03533", \
            "0.134046, 0.159169, 0.213389, 0.316529, 0.541877, 1.04043, 2.03525", \
            "0.213564, 0.248414, 0.320801, 0.443338, 0.671512, 1.12452, 2.06069", \
            "0.386981, 0.439745, 0.548844, 0.724514, 1.00711, 1.46928, 2.30918" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0505557, 0.0527607, 0.0552314, 0.0565587, 0.0573606, 0.057552, 0.05775", \
            "0.0511757, 0.0519529, 0.0537454, 0.0554367, 0.0564696, 0.0568887, 0.057288", \
            "0.0589891, 0.057752, 0.0567052, 0.0566313, 0.0566973, 0.0568557, 0.05709", \
            "0.081475, 0.0781047, 0.0727769, 0.0674685, 0.0633501, 0.060192, 0.058608", \
            "0.129881, 0.124696, 0.114777, 0.101815, 0.0881463, 0.0769725, 0.068673", \
            "0.222939, 0.216214, 0.202181, 0.180474, 0.152843, 0.125519, 0.102828", \
            "0.473995, 0.465386, 0.446526, 0.413906, 0.363498, 0.302986, 0.241824" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0107783, -0.0092304, -0.00758551, -0.00661396, -0.00600617, -0.00582669, -0.00566735", \
            "-0.00977018, -0.00936864, -0.00830947, -0.00711678, -0.00644154, -0.00609822, -0.00578248", \
            "-0.00149301, -0.00286318, -0.00437693, -0.00517572, -0.00538353, -0.0055821, -0.00561966", \
            "0.0212664, 0.0180455, 0.0126612, 0.00688313, 0.00209215, -0.00102059, -0.00293313", \
            "0.0698089, 0.0649585, 0.0555373, 0.0426343, 0.0284745, 0.0167394, 0.0084094", \
            "0.162978, 0.156676, 0.143531, 0.122864, 0.0953921, 0.0675761, 0.0441744", \
            "0.414199, 0.406111, 0.388403, 0.357832, 0.309986, 0.250312, 0.188616" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0688146, 0.069528, 0.0702745, 0.0706728, 0.0709632, 0.0710094, 0.07095", \
            "0.0689268, 0.0690928, 0.0696049, 0.0699897, 0.0701283, 0.0702999, 0.070521", \
            "0.0767402, 0.0753766, 0.0736194, 0.0723129, 0.0711678, 0.070455, 0.070389", \
            "0.100363, 0.0971484, 0.0914209, 0.0849453, 0.0792693, 0.0748275, 0.072072", \
            "0.152119, 0.147313, 0.137332, 0.122974, 0.106969, 0.0935715, 0.083688", \
            "0.252251, 0.246092, 0.232432, 0.209682, 0.178438, 0.146866, 0.120747", \
            "0.523165, 0.515391, 0.497425, 0.464788, 0.411299, 0.342646, 0.272415" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0106139, -0.00895825, -0.00729366, -0.00639679, -0.00582051, -0.00570614, -0.00542767", \
            "-0.0111821, -0.0103236, -0.00874764, -0.00723582, -0.00634043, -0.00590216, -0.00562171", \
            "-0.00375329, -0.00471531, -0.00556885, -0.00576992, -0.00558833, -0.00555444, -0.00545727", \
            "0.0200365, 0.0168694, 0.0117423, 0.00644654, 0.00209158, -0.000780409, -0.0025996", \
            "0.0721792, 0.067152, 0.0574028, 0.0442761, 0.0301391, 0.0183748, 0.00982219", \
            "0.172669, 0.166067, 0.152201, 0.130454, 0.1019, 0.0733009, 0.0490574", \
            "0.443998, 0.435508, 0.416698, 0.384107, 0.333267, 0.270402, 0.205958" \
          );
        }
      }
    }
  }
  cell (ebtaper_nor2_1) {
    area : 21.7728;
    cell_footprint : "nor2";
    cell_leakage_power : 0.743357;
    leakage_power () {
      value : 0.513624;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1.13594;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.615475;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.70839;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00596117;
      rise_capacitance : 0.005965;
      fall_capacitance : 0.00595733;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00614556;
      rise_capacitance : 0.00614967;
      fall_capacitance : 0.00614145;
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
            "0.0466573, 0.0635138, 0.105841, 0.198874, 0.404372, 0.814781, 1.58389", \
            "0.0521504, 0.06919, 0.111836, 0.205477, 0.411348, 0.822075, 1.59127", \
            "0.0574981, 0.0783618, 0.125537, 0.218437, 0.423953, 0.834636, 1.60386", \
            "0.0657849, 0.0927101, 0.148765, 0.251607, 0.455758, 0.863942, 1.63236", \
            "0.0712088, 0.107163, 0.180095, 0.30345, 0.526442, 0.931076, 1.69313", \
            "0.0652134, 0.112851, 0.20911, 0.367249, 0.631167, 1.06793, 1.82249", \
            "0.0169013, 0.0841473, 0.2213, 0.444731, 0.803787, 1.3451, 2.18156" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0347726, 0.0564442, 0.11434, 0.244393, 0.533285, 1.11097, 2.19378", \
            "0.039308, 0.0583382, 0.114386, 0.244417, 0.533294, 1.11095, 2.1937", \
            "0.0565401, 0.0747839, 0.123285, 0.245749, 0.53328, 1.11095, 2.19379", \
            "0.0916088, 0.10925, 0.15694, 0.267188, 0.538059, 1.11092, 2.19372", \
            "0.148008, 0.170474, 0.223748, 0.333027, 0.57973, 1.12186, 2.19371", \
            "0.232442, 0.262625, 0.331661, 0.4564, 0.700983, 1.1978, 2.21571", \
            "0.413845, 0.457926, 0.558876, 0.733105, 1.02508, 1.51893, 2.4395" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0577187, 0.0738001, 0.114373, 0.202961, 0.397826, 0.786253, 1.51397", \
            "0.0665988, 0.0824968, 0.123075, 0.211739, 0.406325, 0.794836, 1.52257", \
            "0.0900931, 0.1078, 0.147921, 0.235318, 0.429152, 0.81617, 1.54322", \
            "0.124959, 0.148142, 0.200144, 0.29474, 0.484765, 0.869478, 1.59397", \
            "0.175739, 0.206022, 0.272822, 0.392958, 0.606089, 0.983423, 1.70241", \
            "0.249032, 0.288541, 0.374893, 0.52673, 0.790565, 1.21274, 1.9183", \
            "0.402857, 0.458287, 0.578976, 0.788172, 1.14068, 1.68827, 2.52075" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0436015, 0.0633891, 0.115326, 0.231532, 0.489532, 1.0052, 1.97199", \
            "0.0441098, 0.0631652, 0.115325, 0.231536, 0.489521, 1.00524, 1.97205", \
            "0.0613148, 0.0771517, 0.121204, 0.23157, 0.489515, 1.00526, 1.9719", \
            "0.0951071, 0.116042, 0.161926, 0.255212, 0.492001, 1.0053, 1.97193", \
            "0.149618, 0.177813, 0.236086, 0.340051, 0.545834, 1.01381, 1.97201", \
            "0.234192, 0.273709, 0.351745, 0.480003, 0.70642, 1.11763, 1.99254", \
            "0.421746, 0.483897, 0.60364, 0.788357, 1.07943, 1.54238, 2.30344" \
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
            "0.0353187, 0.0522881, 0.0949048, 0.188076, 0.393659, 0.804082, 1.5732", \
            "0.0454548, 0.0622043, 0.104325, 0.197646, 0.403253, 0.813822, 1.58301", \
            "0.0599327, 0.0827936, 0.130558, 0.222367, 0.427129, 0.836936, 1.606", \
            "0.0827581, 0.113775, 0.175926, 0.282841, 0.484811, 0.892062, 1.6592", \
            "0.113149, 0.155842, 0.239358, 0.375868, 0.607827, 1.0097, 1.77155", \
            "0.152278, 0.209811, 0.321903, 0.500905, 0.791281, 1.24224, 1.99396", \
            "0.222884, 0.305476, 0.467121, 0.723926, 1.12852, 1.72487, 2.60751" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0345313, 0.0563873, 0.114333, 0.244418, 0.533292, 1.11094, 2.19372", \
            "0.0405059, 0.0586675, 0.114316, 0.244403, 0.533233, 1.11096, 2.19373", \
            "0.0554789, 0.0784625, 0.12429, 0.244823, 0.533276, 1.1108, 2.1938", \
            "0.0819695, 0.107005, 0.163299, 0.270652, 0.535868, 1.11083, 2.19381", \
            "0.127586, 0.161255, 0.227491, 0.348345, 0.587676, 1.11771, 2.19378", \
            "0.19735, 0.244312, 0.33292, 0.474723, 0.733844, 1.21298, 2.20851", \
            "0.349101, 0.42064, 0.555025, 0.758732, 1.07721, 1.5978, 2.48899" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0380671, 0.0548293, 0.0962937, 0.18517, 0.379979, 0.768384, 1.49609", \
            "0.0482939, 0.0639983, 0.104807, 0.194119, 0.389128, 0.777835, 1.50561", \
            "0.0616853, 0.083835, 0.128975, 0.216797, 0.41145, 0.799101, 1.52636", \
            "0.0789532, 0.109337, 0.170581, 0.2737, 0.465609, 0.851455, 1.57679", \
            "0.0989161, 0.140581, 0.222889, 0.357733, 0.58273, 0.963308, 1.68395", \
            "0.119102, 0.17521, 0.285176, 0.462018, 0.748574, 1.18641, 1.89659", \
            "0.139656, 0.220506, 0.378794, 0.631095, 1.0308, 1.62006, 2.48047" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0237524, 0.0430182, 0.0945487, 0.21057, 0.46838, 0.984127, 1.95072", \
            "0.0269998, 0.0439011, 0.0945538, 0.210557, 0.468403, 0.984132, 1.95069", \
            "0.0437838, 0.0618407, 0.103144, 0.210825, 0.46842, 0.984023, 1.95072", \
            "0.0721663, 0.0965345, 0.145852, 0.238086, 0.47151, 0.984134, 1.95081", \
            "0.1182, 0.152862, 0.217752, 0.325669, 0.529582, 0.993713, 1.95074", \
            "0.188305, 0.237746, 0.32791, 0.4655, 0.696117, 1.10273, 1.9727", \
            "0.340634, 0.417219, 0.556944, 0.763071, 1.07275, 1.54222, 2.29695" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0815272, 0.082891, 0.0840863, 0.0847143, 0.0849453, 0.0852456, 0.085041", \
            "0.0800686, 0.0809794, 0.0825145, 0.0839223, 0.0846021, 0.0847374, 0.084975", \
            "0.0860973, 0.0852578, 0.0846295, 0.0846615, 0.0848958, 0.0854733, 0.085536", \
            "0.109612, 0.106312, 0.101133, 0.0959937, 0.091872, 0.0894795, 0.089067", \
            "0.163119, 0.157756, 0.147394, 0.133762, 0.119493, 0.107801, 0.099561", \
            "0.266736, 0.259713, 0.244903, 0.22171, 0.191928, 0.1627, 0.138204", \
            "0.546883, 0.537867, 0.517849, 0.483011, 0.428627, 0.362617, 0.296241" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00427089, -0.00385994, -0.00344695, -0.00321918, -0.00277804, -0.00274655, -0.00240518", \
            "-0.00528931, -0.00506659, -0.00455024, -0.00402442, -0.00358337, -0.0032612, -0.00311749", \
            "0.00100107, 7.41219e-05, -0.00118383, -0.00212356, -0.00258655, -0.00288039, -0.0030075", \
            "0.0236855, 0.0210439, 0.0161521, 0.0103804, 0.00525145, 0.00181457, -0.000191382", \
            "0.0759016, 0.0716483, 0.0625904, 0.0491637, 0.0337573, 0.0208284, 0.0117253", \
            "0.178549, 0.172939, 0.160159, 0.138417, 0.107891, 0.076464, 0.0502735", \
            "0.457921, 0.45077, 0.433782, 0.402141, 0.349503, 0.281046, 0.209755" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0583305, 0.0598495, 0.061414, 0.0623238, 0.0627726, 0.0628056, 0.0627", \
            "0.0591914, 0.0595138, 0.060522, 0.0615285, 0.0620466, 0.0622314, 0.06237", \
            "0.0672622, 0.0657749, 0.0641461, 0.0632841, 0.0627693, 0.0625449, 0.062436", \
            "0.0892944, 0.0858379, 0.0803147, 0.0745239, 0.0697422, 0.0662475, 0.064317", \
            "0.136499, 0.131174, 0.121205, 0.10825, 0.0943239, 0.0827805, 0.074382", \
            "0.227371, 0.220362, 0.206052, 0.184477, 0.157258, 0.130102, 0.107448", \
            "0.472854, 0.463723, 0.444064, 0.41086, 0.360928, 0.301838, 0.241923" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0151548, -0.0127243, -0.00967339, -0.00776421, -0.00676774, -0.00638624, -0.00612294", \
            "-0.0146609, -0.0135238, -0.0112169, -0.00880143, -0.00712797, -0.00628248, -0.00588689", \
            "-0.0077582, -0.00840368, -0.00866937, -0.00797204, -0.00688486, -0.0060464, -0.00576842", \
            "0.013692, 0.0110916, 0.00680625, 0.00250567, -0.000636784, -0.00242153, -0.00337622", \
            "0.0609124, 0.0566947, 0.0483133, 0.0367643, 0.024279, 0.0141642, 0.00706782", \
            "0.152103, 0.146569, 0.134682, 0.115515, 0.0897748, 0.0637471, 0.0419153", \
            "0.398234, 0.391182, 0.375335, 0.347143, 0.30186, 0.244578, 0.185029" \
          );
        }
      }
    }
  }
  cell (ebtaper_dlhrq_1) {
    area : 68.9472;
    cell_footprint : "dlhrq";
    cell_leakage_power : 2.55006;
    leakage_power () {
      value : 2.27533;
      when : "!D&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.28192;
      when : "!D&GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.53397;
      when : "!D&GATE&RESET_B";
    }
    leakage_power () {
      value : 2.28417;
      when : "D&!GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.51234;
      when : "D&GATE&!RESET_B";
    }
    leakage_power () {
      value : 2.66736;
      when : "D&GATE&RESET_B";
    }
    leakage_power () {
      value : 2.42526;
      when : "!D&!GATE&RESET_B&!Q";
    }
    leakage_power () {
      value : 3.03818;
      when : "!D&!GATE&RESET_B&Q";
    }
    leakage_power () {
      value : 2.74856;
      when : "D&!GATE&RESET_B&!Q";
    }
    leakage_power () {
      value : 2.73346;
      when : "D&!GATE&RESET_B&Q";
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00527058;
      rise_capacitance : 0.00527833;
      fall_capacitance : 0.00526282;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "0.0398438, -0.0386312, -0.195996", \
            "0.0854818, 0.00634764, -0.163493", \
            "0.169629, 0.0907187, -0.0893555" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "0.116895, 0.0813721, 0.0131836", \
            "0.168909, 0.130127, 0.0488485", \
            "0.349805, 0.307048, 0.234375" \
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
            "-0.0175781, 0.0591797, 0.214453", \
            "-0.0583578, 0.0201008, 0.188416", \
            "-0.116895, -0.0388795, 0.146484" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "-0.104883, -0.0739746, -0.0114258", \
            "-0.156169, -0.122721, -0.0468547", \
            "-0.330469, -0.298076, -0.23291" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.00530309;
      rise_capacitance : 0.00530655;
      fall_capacitance : 0.00529964;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ( \
            "0.152783, 0.211323, 0.303223" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00455591;
      rise_capacitance : 0.00455136;
      fall_capacitance : 0.00456045;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.06, 0.35, 1.5");
          index_2 ("0.06, 0.35, 1.5");
          values ( \
            "0.0550781, -0.0242472, -0.182813", \
            "0.0731527, -0.00634764, -0.173462", \
            "0.0764648, 0, -0.171387" \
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
            "-0.0313477, 0.0456177, 0.202148", \
            "-0.0460287, 0.0306802, 0.197388", \
            "-0.0228516, 0.0518393, 0.219727" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.06, 0.35, 1.5");
          values ( \
            "0.172998, 0.338541, 0.790283" \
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
            "0.166054, 0.187748, 0.233606, 0.321111, 0.495281, 0.834047, 1.46695", \
            "0.169375, 0.191066, 0.236956, 0.324523, 0.49862, 0.837394, 1.47038", \
            "0.181557, 0.203162, 0.248879, 0.336338, 0.510517, 0.849, 1.48162", \
            "0.209163, 0.231533, 0.27805, 0.366155, 0.540266, 0.878049, 1.50999", \
            "0.247417, 0.271647, 0.320235, 0.410216, 0.585946, 0.924515, 1.55641", \
            "0.287264, 0.315041, 0.368664, 0.464303, 0.645047, 0.986086, 1.61886", \
            "0.321484, 0.35597, 0.420762, 0.529648, 0.725761, 1.08584, 1.73155" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0398228, 0.0590551, 0.107317, 0.211384, 0.442971, 0.920182, 1.82409", \
            "0.0398207, 0.059055, 0.107324, 0.211416, 0.44304, 0.92019, 1.82424", \
            "0.0398863, 0.059168, 0.107463, 0.211519, 0.443073, 0.920196, 1.82429", \
            "0.0434377, 0.0627061, 0.110773, 0.213706, 0.443769, 0.92027, 1.82427", \
            "0.0508526, 0.0704726, 0.118027, 0.220093, 0.448134, 0.921988, 1.82426", \
            "0.0635092, 0.0848455, 0.133298, 0.235408, 0.459847, 0.928185, 1.82688", \
            "0.08862, 0.114606, 0.167773, 0.272394, 0.500094, 0.967829, 1.85222" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.189284, 0.21386, 0.264887, 0.358163, 0.544456, 0.910808, 1.5965", \
            "0.193813, 0.218378, 0.269465, 0.362812, 0.549057, 0.915554, 1.60154", \
            "0.207591, 0.23209, 0.283028, 0.376298, 0.562712, 0.92882, 1.6148", \
            "0.246526, 0.271583, 0.323021, 0.416167, 0.602101, 0.967803, 1.65193", \
            "0.31795, 0.344888, 0.399031, 0.494435, 0.681007, 1.04611, 1.72969", \
            "0.424749, 0.455407, 0.515871, 0.617965, 0.808461, 1.17365, 1.85727", \
            "0.638347, 0.675839, 0.748702, 0.864808, 1.07269, 1.45606, 2.14543" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.044152, 0.0647817, 0.112301, 0.21222, 0.443563, 0.925234, 1.83601", \
            "0.0441515, 0.0647822, 0.112312, 0.212228, 0.443567, 0.925229, 1.83603", \
            "0.0441522, 0.0648259, 0.112407, 0.212289, 0.443564, 0.925277, 1.83609", \
            "0.0472999, 0.0681703, 0.115168, 0.213675, 0.443931, 0.925182, 1.83602", \
            "0.0553411, 0.0772222, 0.12456, 0.220939, 0.447156, 0.925894, 1.83622", \
            "0.0696789, 0.0943879, 0.144243, 0.23914, 0.457757, 0.92963, 1.83705", \
            "0.0978578, 0.128768, 0.184783, 0.28276, 0.503519, 0.966884, 1.85338" \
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
            "0.262647, 0.284329, 0.330208, 0.418103, 0.592962, 0.931655, 1.56498", \
            "0.271718, 0.293402, 0.339311, 0.427198, 0.601833, 0.940829, 1.57354", \
            "0.29601, 0.317693, 0.363608, 0.451537, 0.626632, 0.964321, 1.59709", \
            "0.334161, 0.35583, 0.401731, 0.489576, 0.664061, 1.00065, 1.63285", \
            "0.381595, 0.403259, 0.449161, 0.536974, 0.711333, 1.04787, 1.67963", \
            "0.434405, 0.455992, 0.501842, 0.58961, 0.763884, 1.10045, 1.73177", \
            "0.500486, 0.521915, 0.567645, 0.655383, 0.829592, 1.16603, 1.79526" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0397662, 0.059019, 0.10753, 0.211785, 0.443187, 0.920197, 1.82423", \
            "0.03976, 0.0590202, 0.107525, 0.211785, 0.443132, 0.920112, 1.82413", \
            "0.0397645, 0.0590155, 0.107529, 0.211787, 0.44312, 0.920108, 1.82422", \
            "0.0396782, 0.0589529, 0.10749, 0.211765, 0.443093, 0.920042, 1.82422", \
            "0.0396016, 0.0588915, 0.107447, 0.211733, 0.44313, 0.920236, 1.82432", \
            "0.0392364, 0.0585862, 0.107244, 0.2116, 0.443114, 0.92014, 1.82413", \
            "0.0385363, 0.0580259, 0.106909, 0.211481, 0.44298, 0.920082, 1.82428" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.227781, 0.252481, 0.303724, 0.397265, 0.584282, 0.95063, 1.63652", \
            "0.236864, 0.261566, 0.312844, 0.406385, 0.592921, 0.959327, 1.64492", \
            "0.260037, 0.284737, 0.336008, 0.429571, 0.616049, 0.980943, 1.66625", \
            "0.298826, 0.323552, 0.374803, 0.468339, 0.654889, 1.02001, 1.70406", \
            "0.3485, 0.373276, 0.424521, 0.518017, 0.704496, 1.06976, 1.75378", \
            "0.406231, 0.431444, 0.483098, 0.57679, 0.763205, 1.1284, 1.81264", \
            "0.483267, 0.50976, 0.5629, 0.657548, 0.843922, 1.20937, 1.89315" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0437074, 0.0642501, 0.111845, 0.211988, 0.443555, 0.925159, 1.83597", \
            "0.0437038, 0.0642461, 0.111837, 0.211983, 0.443522, 0.925134, 1.83611", \
            "0.043661, 0.0642132, 0.111826, 0.211959, 0.443556, 0.925123, 1.83609", \
            "0.043981, 0.0645745, 0.112144, 0.212121, 0.443578, 0.925273, 1.83616", \
            "0.0449647, 0.0655047, 0.112909, 0.212588, 0.44379, 0.925297, 1.83599", \
            "0.0474529, 0.0680062, 0.11501, 0.213976, 0.444283, 0.925287, 1.83618", \
            "0.0533021, 0.0742271, 0.1207, 0.217778, 0.445867, 0.926014, 1.83642" \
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
            "0.174945, 0.196708, 0.242694, 0.330422, 0.504808, 0.843759, 1.47675", \
            "0.178752, 0.200512, 0.246543, 0.334306, 0.508614, 0.84756, 1.48056", \
            "0.183481, 0.205167, 0.251065, 0.338794, 0.513283, 0.852096, 1.48526", \
            "0.191345, 0.213726, 0.260319, 0.348584, 0.522942, 0.861274, 1.49324", \
            "0.191542, 0.216115, 0.265508, 0.356833, 0.532751, 0.871418, 1.50293", \
            "0.158827, 0.187291, 0.242341, 0.341118, 0.524435, 0.866128, 1.49867", \
            "-0.00654231, 0.0291103, 0.0959037, 0.210086, 0.411236, 0.774582, 1.42569" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0398231, 0.0590565, 0.107376, 0.211466, 0.443079, 0.920104, 1.82408", \
            "0.0398199, 0.0590548, 0.10738, 0.211505, 0.44299, 0.920195, 1.82419", \
            "0.0398603, 0.0591233, 0.107462, 0.211543, 0.443045, 0.920181, 1.82427", \
            "0.0429438, 0.0622249, 0.110301, 0.213419, 0.443646, 0.920228, 1.82414", \
            "0.0508893, 0.0708352, 0.119065, 0.221124, 0.447777, 0.921245, 1.82423", \
            "0.0643824, 0.0862783, 0.136157, 0.239739, 0.462713, 0.92829, 1.82598", \
            "0.0905511, 0.117417, 0.173034, 0.280809, 0.507276, 0.974339, 1.85846" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.190617, 0.217781, 0.271897, 0.366773, 0.553458, 0.919537, 1.60526", \
            "0.201707, 0.228869, 0.283032, 0.377892, 0.564016, 0.929902, 1.61591", \
            "0.231978, 0.25913, 0.313245, 0.408153, 0.594677, 0.959839, 1.64481", \
            "0.306587, 0.333315, 0.386718, 0.480987, 0.66718, 1.03242, 1.71616", \
            "0.434692, 0.464111, 0.52078, 0.61656, 0.802028, 1.16659, 1.85004", \
            "0.635578, 0.668352, 0.730379, 0.830458, 1.01669, 1.38011, 2.06302", \
            "1.08937, 1.12849, 1.20183, 1.31363, 1.50789, 1.87278, 2.55454" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0520993, 0.0734284, 0.11965, 0.216496, 0.445206, 0.925538, 1.8359", \
            "0.0520908, 0.0734234, 0.119647, 0.216471, 0.445126, 0.925544, 1.83594", \
            "0.0520417, 0.0733842, 0.119659, 0.216489, 0.445193, 0.925518, 1.83597", \
            "0.053521, 0.0745126, 0.120539, 0.217083, 0.445383, 0.925577, 1.83607", \
            "0.0647986, 0.0868874, 0.131676, 0.223857, 0.447404, 0.925786, 1.83607", \
            "0.0800659, 0.104271, 0.149849, 0.237957, 0.453864, 0.927605, 1.83639", \
            "0.110301, 0.139708, 0.189685, 0.275614, 0.479776, 0.940021, 1.84046" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.119295, 0.117063, 0.115282, 0.114526, 0.11454, 0.114817, 0.115137", \
            "0.118378, 0.116151, 0.114451, 0.113965, 0.113942, 0.114157, 0.114411", \
            "0.121526, 0.119214, 0.117281, 0.116513, 0.116688, 0.117094, 0.116952", \
            "0.140384, 0.137487, 0.134574, 0.132772, 0.132106, 0.131716, 0.131769", \
            "0.189731, 0.185838, 0.181242, 0.177543, 0.175329, 0.17419, 0.174009", \
            "0.290828, 0.285662, 0.278586, 0.272052, 0.266897, 0.263739, 0.26235", \
            "0.564297, 0.557545, 0.546232, 0.534402, 0.523225, 0.515014, 0.509091" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.167983, 0.165602, 0.16342, 0.16184, 0.16132, 0.160556, 0.159542", \
            "0.166484, 0.164108, 0.161783, 0.160514, 0.159765, 0.159223, 0.158303", \
            "0.168469, 0.166048, 0.163578, 0.162128, 0.161417, 0.160918, 0.160194", \
            "0.186843, 0.183981, 0.180657, 0.17828, 0.17677, 0.176229, 0.176447", \
            "0.238435, 0.234767, 0.229835, 0.225554, 0.22271, 0.22118, 0.220072", \
            "0.342784, 0.338075, 0.330888, 0.323686, 0.317705, 0.313809, 0.311008", \
            "0.618918, 0.61282, 0.602237, 0.589997, 0.57782, 0.568369, 0.562185" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.210997, 0.208777, 0.206943, 0.206369, 0.2066, 0.20656, 0.206778", \
            "0.210187, 0.207967, 0.206237, 0.205669, 0.205699, 0.206006, 0.205854", \
            "0.21636, 0.214136, 0.212388, 0.211771, 0.211794, 0.212593, 0.212652", \
            "0.238431, 0.236214, 0.234478, 0.233871, 0.234485, 0.234481, 0.235455", \
            "0.288302, 0.286099, 0.284387, 0.283767, 0.284054, 0.283853, 0.284295", \
            "0.384655, 0.3825, 0.380853, 0.380275, 0.380566, 0.380563, 0.380523", \
            "0.642183, 0.640111, 0.638563, 0.638071, 0.638332, 0.638636, 0.637593" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.200996, 0.198758, 0.196858, 0.195699, 0.195558, 0.194293, 0.193773", \
            "0.200149, 0.197952, 0.196024, 0.19518, 0.194582, 0.193378, 0.19239", \
            "0.205883, 0.2037, 0.201743, 0.200739, 0.199956, 0.198769, 0.198683", \
            "0.228582, 0.226318, 0.2242, 0.223114, 0.222951, 0.221905, 0.222431", \
            "0.281186, 0.278746, 0.276297, 0.274893, 0.274571, 0.274067, 0.273377", \
            "0.384928, 0.382166, 0.379134, 0.377131, 0.376309, 0.376144, 0.374764", \
            "0.663769, 0.660419, 0.656268, 0.653004, 0.651097, 0.650242, 0.649925" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.126305, 0.124131, 0.122507, 0.122219, 0.122014, 0.122321, 0.122694", \
            "0.125496, 0.123292, 0.12163, 0.121097, 0.121206, 0.121305, 0.122034", \
            "0.126777, 0.124491, 0.122641, 0.121984, 0.122298, 0.122635, 0.122793", \
            "0.14032, 0.137531, 0.134838, 0.133313, 0.132891, 0.132643, 0.132858", \
            "0.180899, 0.177095, 0.172653, 0.169254, 0.167333, 0.166525, 0.165825", \
            "0.267708, 0.262703, 0.255644, 0.249328, 0.244556, 0.241563, 0.240405", \
            "0.505464, 0.499079, 0.487948, 0.476055, 0.465277, 0.457598, 0.452397" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.75, 1.5, 3.5");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.200326, 0.197476, 0.194294, 0.192102, 0.190604, 0.189113, 0.187906", \
            "0.199185, 0.196318, 0.193062, 0.190741, 0.189329, 0.187551, 0.186596", \
            "0.201141, 0.198251, 0.194915, 0.192541, 0.191117, 0.189811, 0.189066", \
            "0.217231, 0.213999, 0.209893, 0.206603, 0.204595, 0.203081, 0.202062", \
            "0.264086, 0.259958, 0.254075, 0.248521, 0.244436, 0.241948, 0.240444", \
            "0.35569, 0.350618, 0.342629, 0.334132, 0.326624, 0.321644, 0.318209", \
            "0.600451, 0.594079, 0.582839, 0.569382, 0.555327, 0.544226, 0.536603" \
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
