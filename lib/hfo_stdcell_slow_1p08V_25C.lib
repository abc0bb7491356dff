/* written by hfo liberty slow_1p08V_25C */
/* internal energy per edge: the VDD energy of the edge's window less leakage, and less C_load VDD^2 on the output's rise; the kit splits its energy between the edges otherwise, so compare per toggle */
/* input edges: the output edges of an extracted sg13g2_inv_1 at typ_1p20V_25C driving the input of one sg13g2_inv_1 and 37 fF (char/driver_waveform.toml), its rise on rising inputs and its fall on falling inputs, each scaled to the slew index */
library (hfo_stdcell_slow_1p08V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  /* the largest input slew of the tables, so every output slew the library allows is an input slew they cover */
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.08;
  operating_conditions (hfo_stdcell_slow_1p08V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.08;
  }
  default_operating_conditions : hfo_stdcell_slow_1p08V_25C;
  lu_table_template (delay_hfo_inv_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
  }
  power_lut_template (energy_hfo_inv_3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
  }
  lu_table_template (delay_hfo_buf_6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
  }
  power_lut_template (energy_hfo_buf_6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
  }
  lu_table_template (delay_hfo_clkbuf_6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
  }
  power_lut_template (energy_hfo_clkbuf_6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
  }
  lu_table_template (delay_hfo_invhs_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
  }
  power_lut_template (energy_hfo_invhs_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
  }
  cell (hfo_inv_3) {
    area : 9.072;
    cell_footprint : "IN";
    cell_leakage_power : 14.3612;
    leakage_power () {
      value : 12.8913;
      when : "!A&Y";
    }
    leakage_power () {
      value : 15.8311;
      when : "A&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00903377;
      rise_capacitance : 0.00903398;
      fall_capacitance : 0.00903356;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.9;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.02559, 0.06505, 0.12746, 0.19479, 0.30604, 0.49224, 0.80253, 1.3197", \
            "0.03987, 0.08476, 0.14775, 0.21518, 0.3265, 0.51276, 0.82308, 1.3403", \
            "0.05525, 0.1114, 0.17768, 0.24554, 0.35694, 0.54326, 0.85362, 1.3707", \
            "0.07373, 0.14896, 0.22415, 0.29503, 0.40754, 0.59394, 0.90434, 1.4215", \
            "0.09958, 0.20893, 0.30502, 0.38617, 0.50591, 0.69565, 1.0063, 1.5236", \
            "0.13362, 0.29796, 0.43469, 0.53999, 0.68214, 0.88903, 1.2091, 1.728", \
            "0.17539, 0.42174, 0.62827, 0.7799, 0.9714, 1.2264, 1.5861, 2.1294", \
            "0.2226, 0.5865, 0.8997, 1.1303, 1.4129, 1.7674, 2.2274, 2.8588" \
          );
        }
        rise_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.01352, 0.06512, 0.15288, 0.24801, 0.40534, 0.66878, 1.10786, 1.8397", \
            "0.01975, 0.06777, 0.15334, 0.24804, 0.40535, 0.66878, 1.10784, 1.8397", \
            "0.02933, 0.0764, 0.15738, 0.24973, 0.40566, 0.66878, 1.10789, 1.8397", \
            "0.04356, 0.09401, 0.17055, 0.25818, 0.40952, 0.66969, 1.10784, 1.8397", \
            "0.06703, 0.13005, 0.20547, 0.28756, 0.4298, 0.67972, 1.1108, 1.8397", \
            "0.10451, 0.19463, 0.2793, 0.36019, 0.49403, 0.72738, 1.1372, 1.8494", \
            "0.16322, 0.30097, 0.4145, 0.5067, 0.6423, 0.8644, 1.2458, 1.9165", \
            "0.2563, 0.4685, 0.6396, 0.7651, 0.9284, 1.1631, 1.5331, 2.1585" \
          );
        }
        cell_fall (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.024647, 0.057258, 0.107436, 0.161638, 0.251224, 0.401187, 0.651101, 1.06762", \
            "0.03895, 0.079133, 0.130957, 0.185242, 0.274853, 0.424837, 0.674764, 1.09129", \
            "0.054586, 0.106658, 0.163991, 0.219983, 0.310007, 0.459991, 0.709919, 1.12644", \
            "0.073886, 0.144377, 0.212623, 0.273843, 0.367345, 0.518487, 0.768379, 1.18488", \
            "0.101262, 0.204545, 0.294324, 0.368019, 0.473015, 0.632362, 0.885871, 1.30234", \
            "0.138621, 0.295835, 0.424068, 0.522436, 0.653206, 0.837316, 1.1099, 1.53665", \
            "0.18717, 0.42513, 0.62102, 0.7631, 0.94232, 1.17922, 1.50352, 1.97361", \
            "0.24753, 0.6015, 0.90358, 1.12269, 1.38804, 1.72049, 2.14965, 2.72531" \
          );
        }
        fall_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.011167, 0.04948, 0.11544, 0.187282, 0.306091, 0.505024, 0.836563, 1.38918", \
            "0.017379, 0.054397, 0.117269, 0.187862, 0.306118, 0.505022, 0.836564, 1.38918", \
            "0.026338, 0.065041, 0.12509, 0.192576, 0.308097, 0.505342, 0.836572, 1.38918", \
            "0.040006, 0.083218, 0.142791, 0.207329, 0.317728, 0.509693, 0.837519, 1.38917", \
            "0.063002, 0.117713, 0.180737, 0.244541, 0.349915, 0.532377, 0.848653, 1.39233", \
            "0.099388, 0.180165, 0.252851, 0.320549, 0.426629, 0.60173, 0.90133, 1.42125", \
            "0.15672, 0.28469, 0.3828, 0.46152, 0.57721, 0.75681, 1.04807, 1.54031", \
            "0.24754, 0.44869, 0.6034, 0.7121, 0.85201, 1.05282, 1.35732, 1.84471" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.00876838, 0.00946208, 0.00960819, 0.00965301, 0.00968107, 0.00969833, 0.00970909, 0.00971659", \
            "0.00848927, 0.00917264, 0.00944328, 0.00954068, 0.00960655, 0.00965081, 0.00967885, 0.00969607", \
            "0.00837082, 0.00892866, 0.0092573, 0.00940352, 0.00951151, 0.00958817, 0.00963889, 0.00967015", \
            "0.00831932, 0.00872572, 0.00904982, 0.00922856, 0.00937974, 0.00949636, 0.0095784, 0.00963126", \
            "0.00835547, 0.00857311, 0.00882658, 0.00900391, 0.00918533, 0.00934515, 0.00947255, 0.00956105", \
            "0.00856035, 0.00854015, 0.00867406, 0.00880301, 0.00896499, 0.00914317, 0.00931053, 0.00944439", \
            "0.00913596, 0.00876907, 0.00871474, 0.00874573, 0.00882672, 0.00895521, 0.0091161, 0.00927803", \
            "0.0105374, 0.0095885, 0.00920974, 0.00906209, 0.00897676, 0.00896162, 0.00901882, 0.00913108" \
          );
        }
        fall_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "-0.00136478, -0.000693618, -0.000593416, -0.000565323, -0.000547327, -0.000536003, -0.000528673, -0.000524614", \
            "-0.0017059, -0.000924381, -0.000705215, -0.000636407, -0.000591744, -0.000562637, -0.000544171, -0.000533348", \
            "-0.00186487, -0.00116406, -0.000848836, -0.000732915, -0.000654131, -0.000601278, -0.000567443, -0.000546943", \
            "-0.00193677, -0.00140252, -0.00103622, -0.000871327, -0.000748147, -0.000661906, -0.00060514, -0.0005696", \
            "-0.0019156, -0.00161296, -0.00127868, -0.00107959, -0.000906271, -0.000771961, -0.000677398, -0.000615241", \
            "-0.00171342, -0.00168754, -0.00148665, -0.00131288, -0.00112101, -0.000942165, -0.00079912, -0.000696597", \
            "-0.00113111, -0.00147117, -0.00148997, -0.0014236, -0.0012985, -0.00113284, -0.000963657, -0.000820041", \
            "0.000282721, -0.000632012, -0.00099837, -0.00112984, -0.00118733, -0.00116275, -0.00106802, -0.000939084" \
          );
        }
      }
    }
  }
  cell (hfo_buf_6) {
    area : 18.144;
    cell_footprint : "BU";
    cell_leakage_power : 38.2964;
    leakage_power () {
      value : 40.2561;
      when : "!A&!X";
    }
    leakage_power () {
      value : 36.3367;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00617663;
      rise_capacitance : 0.00617709;
      fall_capacitance : 0.00617617;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 1.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.078948, 0.123489, 0.186612, 0.254152, 0.365528, 0.551793, 0.862114, 1.37925", \
            "0.101052, 0.145579, 0.208742, 0.276327, 0.387731, 0.574015, 0.88435, 1.40149", \
            "0.129537, 0.174551, 0.237678, 0.305279, 0.41668, 0.602984, 0.913331, 1.43047", \
            "0.169026, 0.215403, 0.27842, 0.345953, 0.457335, 0.643602, 0.953928, 1.47106", \
            "0.232181, 0.282152, 0.344976, 0.412339, 0.523581, 0.709721, 1.01993, 1.53697", \
            "0.327551, 0.385931, 0.448786, 0.515686, 0.626576, 0.812426, 1.12234, 1.63912", \
            "0.46157, 0.5372, 0.60283, 0.66879, 0.77865, 0.96368, 1.27294, 1.78914", \
            "0.64253, 0.7434, 0.82074, 0.88709, 0.99495, 1.17816, 1.48599, 2.00101" \
          );
        }
        rise_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.020138, 0.070264, 0.157265, 0.252267, 0.409535, 0.672944, 1.112, 1.84378", \
            "0.020841, 0.0704, 0.157284, 0.252264, 0.409543, 0.672946, 1.112, 1.84378", \
            "0.022895, 0.071025, 0.157457, 0.252338, 0.409555, 0.672949, 1.112, 1.84377", \
            "0.026942, 0.072588, 0.158041, 0.252651, 0.409704, 0.672988, 1.11201, 1.84377", \
            "0.035276, 0.076554, 0.159682, 0.253638, 0.410314, 0.673305, 1.11213, 1.8438", \
            "0.050814, 0.086526, 0.163858, 0.256091, 0.41194, 0.67439, 1.11273, 1.84406", \
            "0.0783, 0.1107, 0.17593, 0.26267, 0.41568, 0.67698, 1.11451, 1.84512", \
            "0.11928, 0.15524, 0.20735, 0.28169, 0.42555, 0.68268, 1.11857, 1.84792" \
          );
        }
        cell_fall (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.08948, 0.13251, 0.18512, 0.23996, 0.32992, 0.48012, 0.73017, 1.1468", \
            "0.10911, 0.15211, 0.20479, 0.25966, 0.34964, 0.49985, 0.74991, 1.1666", \
            "0.1362, 0.17961, 0.23242, 0.28731, 0.3773, 0.52752, 0.77759, 1.1941", \
            "0.17504, 0.21979, 0.27286, 0.32778, 0.41776, 0.56794, 0.81794, 1.2345", \
            "0.23778, 0.28609, 0.33976, 0.39472, 0.48465, 0.63471, 0.8846, 1.3011", \
            "0.33138, 0.38761, 0.44285, 0.49784, 0.58759, 0.73743, 0.987, 1.4031", \
            "0.46092, 0.53219, 0.59217, 0.6476, 0.7368, 0.886, 1.1349, 1.5505", \
            "0.6325, 0.7267, 0.798, 0.8564, 0.9453, 1.093, 1.3406, 1.7551" \
          );
        }
        fall_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.02361, 0.06264, 0.12679, 0.19783, 0.31626, 0.51505, 0.84654, 1.3991", \
            "0.02385, 0.06272, 0.12682, 0.19783, 0.31627, 0.51505, 0.84655, 1.3991", \
            "0.02516, 0.06332, 0.12703, 0.19791, 0.31627, 0.51505, 0.84653, 1.3991", \
            "0.02851, 0.06516, 0.1279, 0.19837, 0.31646, 0.51511, 0.84652, 1.3991", \
            "0.03641, 0.0701, 0.13061, 0.20003, 0.31738, 0.51555, 0.8467, 1.3991", \
            "0.05217, 0.08165, 0.13742, 0.20447, 0.32012, 0.51731, 0.8477, 1.3996", \
            "0.079, 0.10601, 0.1537, 0.2153, 0.3268, 0.5215, 0.8506, 1.4014", \
            "0.1207, 0.149, 0.1886, 0.2406, 0.3425, 0.5306, 0.8567, 1.4058" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0147934, 0.0163186, 0.0167875, 0.0169246, 0.0170358, 0.0170757, 0.0170961, 0.0171068", \
            "0.0145244, 0.0158991, 0.0164473, 0.0166406, 0.0167431, 0.0168057, 0.0168369, 0.0168584", \
            "0.0142569, 0.0154867, 0.0160714, 0.0163101, 0.0164818, 0.0165811, 0.0166317, 0.016664", \
            "0.0140134, 0.0150962, 0.0156826, 0.0159645, 0.0161783, 0.0163262, 0.0164157, 0.0164696", \
            "0.0138216, 0.0147172, 0.0152786, 0.0155864, 0.0158542, 0.0160594, 0.0161997, 0.0162859", \
            "0.0137918, 0.01447, 0.0149794, 0.0152905, 0.0155917, 0.0158531, 0.0160484, 0.0161887", \
            "0.0140989, 0.0144815, 0.0149178, 0.0152094, 0.0155139, 0.0158098, 0.0160591, 0.0162534", \
            "0.0151458, 0.0150321, 0.0153539, 0.0156044, 0.0158895, 0.0161908, 0.0164801, 0.0167176" \
          );
        }
        fall_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0222484, 0.0239239, 0.0243278, 0.0244395, 0.0245046, 0.0245436, 0.0245661, 0.0245803", \
            "0.021975, 0.0235354, 0.0240155, 0.0241602, 0.0242455, 0.024297, 0.0243267, 0.024344", \
            "0.0217249, 0.0231463, 0.0236982, 0.0238939, 0.0240158, 0.0240929, 0.0241383, 0.0241642", \
            "0.0215051, 0.0227635, 0.0233737, 0.0236221, 0.0237945, 0.0239077, 0.0239771, 0.0240183", \
            "0.021343, 0.0223887, 0.023019, 0.0233209, 0.0235564, 0.0237211, 0.0238298, 0.0238964", \
            "0.0213249, 0.0221202, 0.0227191, 0.0230531, 0.0233452, 0.0235723, 0.0237317, 0.0238367", \
            "0.0216702, 0.0221046, 0.0226248, 0.0229588, 0.0232841, 0.0235665, 0.0237852, 0.0239398", \
            "0.0227627, 0.0226186, 0.0230088, 0.0233068, 0.0236327, 0.0239491, 0.0242209, 0.0244294" \
          );
        }
      }
    }
  }
  cell (hfo_clkbuf_6) {
    area : 18.144;
    cell_footprint : "clkbuf";
    cell_leakage_power : 37.0574;
    leakage_power () {
      value : 38.3821;
      when : "!A&!X";
    }
    leakage_power () {
      value : 35.7327;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00449368;
      rise_capacitance : 0.00449396;
      fall_capacitance : 0.00449341;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 1.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.101647, 0.1476, 0.205496, 0.266784, 0.367639, 0.536193, 0.816932, 1.28472", \
            "0.124349, 0.170299, 0.22821, 0.289524, 0.390399, 0.558968, 0.839715, 1.30751", \
            "0.155224, 0.201803, 0.259697, 0.32099, 0.421842, 0.590414, 0.871161, 1.33895", \
            "0.199388, 0.247836, 0.30574, 0.366945, 0.467734, 0.636236, 0.916948, 1.38471", \
            "0.271788, 0.324886, 0.38305, 0.444043, 0.544621, 0.712931, 0.993461, 1.46108", \
            "0.38401, 0.446726, 0.506226, 0.566876, 0.666986, 0.834856, 1.11497, 1.58222", \
            "0.54797, 0.62874, 0.69382, 0.75428, 0.85329, 1.02016, 1.29942, 1.76589", \
            "0.77497, 0.88298, 0.96372, 1.02778, 1.1256, 1.29011, 1.56743, 2.0323" \
          );
        }
        rise_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.027097, 0.070151, 0.14691, 0.23233, 0.374463, 0.612751, 1.01003, 1.67223", \
            "0.027536, 0.070275, 0.146928, 0.23234, 0.374458, 0.612757, 1.01003, 1.67222", \
            "0.029479, 0.071077, 0.147163, 0.232419, 0.374472, 0.612753, 1.01003, 1.67222", \
            "0.033813, 0.073315, 0.148042, 0.232831, 0.374648, 0.612814, 1.01004, 1.67223", \
            "0.0431, 0.079093, 0.150678, 0.234268, 0.37541, 0.613199, 1.01019, 1.67225", \
            "0.060201, 0.092391, 0.157495, 0.23825, 0.37769, 0.61457, 1.01095, 1.67259", \
            "0.09153, 0.12146, 0.17539, 0.24901, 0.3836, 0.61813, 1.01332, 1.674", \
            "0.14083, 0.17525, 0.21959, 0.27942, 0.40069, 0.62704, 1.01892, 1.67783" \
          );
        }
        cell_fall (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0946, 0.14349, 0.20432, 0.26801, 0.3726, 0.54726, 0.83806, 1.3226", \
            "0.11462, 0.16344, 0.22434, 0.28807, 0.39268, 0.56735, 0.85816, 1.3427", \
            "0.1423, 0.19144, 0.25242, 0.31617, 0.4208, 0.59548, 0.88631, 1.3708", \
            "0.1823, 0.23261, 0.29374, 0.3575, 0.46211, 0.63677, 0.92754, 1.4121", \
            "0.24745, 0.3011, 0.36264, 0.42637, 0.53088, 0.7054, 0.9961, 1.4805", \
            "0.34559, 0.40692, 0.46965, 0.53327, 0.63751, 0.81173, 1.102, 1.5861", \
            "0.48218, 0.5589, 0.62557, 0.6893, 0.7928, 0.9663, 1.2559, 1.7393", \
            "0.6628, 0.7636, 0.8411, 0.9067, 1.0093, 1.1812, 1.4694, 1.9515" \
          );
        }
        fall_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.02578, 0.07081, 0.14546, 0.22801, 0.36547, 0.59606, 0.98055, 1.6214", \
            "0.02596, 0.07087, 0.14547, 0.22801, 0.36547, 0.59606, 0.98055, 1.6214", \
            "0.02718, 0.07137, 0.14562, 0.22807, 0.36547, 0.59606, 0.98049, 1.6214", \
            "0.03041, 0.07299, 0.14631, 0.22838, 0.36558, 0.59609, 0.98059, 1.6214", \
            "0.03831, 0.07762, 0.14864, 0.22972, 0.36627, 0.59639, 0.9806, 1.6214", \
            "0.0543, 0.08868, 0.15484, 0.23363, 0.36861, 0.59778, 0.9813, 1.6217", \
            "0.08232, 0.11298, 0.1701, 0.2435, 0.3746, 0.6015, 0.9838, 1.623", \
            "0.1263, 0.1576, 0.2042, 0.2672, 0.3889, 0.6101, 0.9896, 1.627" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0144552, 0.0158058, 0.0162993, 0.0164591, 0.0165617, 0.0166199, 0.0166533, 0.0166748", \
            "0.0142877, 0.0155261, 0.0160628, 0.0162615, 0.016404, 0.0164795, 0.0165237, 0.0165452", \
            "0.0141083, 0.015221, 0.0157766, 0.0160131, 0.0161772, 0.0162808, 0.0163401, 0.0163724", \
            "0.013937, 0.0149154, 0.0154677, 0.0157322, 0.0159342, 0.0160778, 0.0161673, 0.0162211", \
            "0.0138031, 0.0146086, 0.0151318, 0.015419, 0.0156685, 0.0158607, 0.0159945, 0.0160807", \
            "0.0138185, 0.0143778, 0.0148498, 0.0151392, 0.0154179, 0.0156608, 0.0158432, 0.0159727", \
            "0.0141806, 0.0143581, 0.0147406, 0.0150074, 0.0152914, 0.0155646, 0.0157999, 0.0159726", \
            "0.0152928, 0.0147491, 0.0150083, 0.0152286, 0.0154888, 0.0157652, 0.0160265, 0.0162532" \
          );
        }
        fall_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0197773, 0.0214007, 0.0218631, 0.0220026, 0.022088, 0.0221405, 0.0221718, 0.0221916", \
            "0.0196157, 0.0211281, 0.0216541, 0.0218247, 0.0219304, 0.0219956, 0.0220344, 0.0220573", \
            "0.0194359, 0.0208076, 0.0213927, 0.021611, 0.0217529, 0.0218445, 0.0218994, 0.0219315", \
            "0.0192641, 0.0204698, 0.021092, 0.0213609, 0.0215522, 0.0216822, 0.0217627, 0.0218113", \
            "0.0191106, 0.0201152, 0.0207408, 0.0210564, 0.0213109, 0.0214935, 0.0216155, 0.0216916", \
            "0.0190987, 0.0198352, 0.0204192, 0.0207586, 0.0210645, 0.0213093, 0.0214854, 0.0216029", \
            "0.0193812, 0.0197456, 0.0202398, 0.0205688, 0.0209, 0.0211967, 0.0214333, 0.021604", \
            "0.0203115, 0.0200527, 0.0204073, 0.0206911, 0.0210113, 0.0213341, 0.0216213, 0.0218481" \
          );
        }
      }
    }
  }
  cell (hfo_invhs_4) {
    area : 10.8864;
    cell_footprint : "invhs";
    cell_leakage_power : 15.0407;
    leakage_power () {
      value : 16.2882;
      when : "!A&Y";
    }
    leakage_power () {
      value : 13.7932;
      when : "A&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00790885;
      rise_capacitance : 0.00791006;
      fall_capacitance : 0.00790763;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3639;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.01933, 0.03049, 0.04779, 0.06626, 0.09679, 0.14786, 0.23297, 0.3748", \
            "0.03104, 0.0472, 0.06722, 0.08652, 0.11733, 0.16842, 0.25353, 0.3954", \
            "0.0426, 0.06615, 0.09173, 0.11389, 0.14677, 0.19888, 0.28409, 0.4259", \
            "0.05559, 0.08986, 0.12471, 0.15253, 0.19072, 0.24696, 0.33447, 0.4767", \
            "0.07209, 0.12365, 0.1754, 0.21438, 0.26455, 0.33235, 0.4293, 0.5771", \
            "0.08904, 0.16821, 0.2472, 0.30616, 0.37899, 0.47152, 0.5929, 0.7619", \
            "0.09722, 0.21985, 0.34177, 0.4324, 0.544, 0.682, 0.8528, 1.0724", \
            "0.075, 0.2636, 0.4531, 0.5935, 0.7656, 0.9781, 1.2378, 1.5553" \
          );
        }
        rise_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.00924, 0.02196, 0.04533, 0.07123, 0.11436, 0.18664, 0.30712, 0.508", \
            "0.01537, 0.02798, 0.04956, 0.07386, 0.1155, 0.18691, 0.30711, 0.508", \
            "0.02391, 0.03825, 0.05949, 0.08235, 0.12157, 0.19005, 0.30813, 0.508", \
            "0.0361, 0.05451, 0.07736, 0.09991, 0.13715, 0.20171, 0.31464, 0.5104", \
            "0.05704, 0.08301, 0.1115, 0.13624, 0.1735, 0.23497, 0.3407, 0.5261", \
            "0.09246, 0.13046, 0.17094, 0.20272, 0.24575, 0.3092, 0.4111, 0.5841", \
            "0.15138, 0.20956, 0.26886, 0.3149, 0.3733, 0.4505, 0.56, 0.7298", \
            "0.2483, 0.3408, 0.431, 0.499, 0.5849, 0.6942, 0.8342, 1.0257" \
          );
        }
        cell_fall (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.050001, 0.09751, 0.175728, 0.259186, 0.3966, 0.626259, 1.00874, 1.646", \
            "0.069178, 0.118558, 0.197616, 0.281572, 0.419422, 0.649423, 1.03213, 1.66955", \
            "0.093425, 0.149215, 0.230988, 0.31545, 0.453622, 0.683954, 1.06693, 1.70454", \
            "0.126255, 0.194364, 0.284088, 0.371598, 0.511044, 0.741614, 1.12487, 1.76273", \
            "0.178089, 0.269947, 0.378629, 0.476319, 0.623475, 0.858011, 1.24166, 1.87976", \
            "0.256196, 0.389933, 0.535446, 0.656396, 0.826526, 1.0799, 1.47475, 2.11511", \
            "0.37109, 0.57296, 0.78265, 0.94737, 1.1664, 1.4694, 1.9078, 2.57711", \
            "0.54719, 0.84293, 1.16038, 1.4012, 1.70717, 2.10916, 2.65015, 3.41582" \
          );
        }
        fall_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.029315, 0.086694, 0.188442, 0.298673, 0.480969, 0.78624, 1.295, 2.14294", \
            "0.034441, 0.088783, 0.18879, 0.298677, 0.480975, 0.78624, 1.295, 2.14294", \
            "0.044306, 0.097206, 0.19282, 0.30039, 0.481278, 0.786231, 1.295, 2.14294", \
            "0.0605, 0.115078, 0.206837, 0.309677, 0.485661, 0.78731, 1.295, 2.14293", \
            "0.090312, 0.151255, 0.243338, 0.341501, 0.508753, 0.799205, 1.29876, 2.14304", \
            "0.141042, 0.218068, 0.318176, 0.417464, 0.57845, 0.8537, 1.33039, 2.15536", \
            "0.21791, 0.33435, 0.45583, 0.56557, 0.73235, 1.00179, 1.45387, 2.23595", \
            "0.32863, 0.5173, 0.69485, 0.83109, 1.02165, 1.30746, 1.75985, 2.50645" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.00855176, 0.00879662, 0.00886167, 0.00888095, 0.00889281, 0.00890201, 0.00890749, 0.00891087", \
            "0.00832197, 0.00864909, 0.00878218, 0.00882543, 0.00885566, 0.00887716, 0.00889021, 0.0088979", \
            "0.00818507, 0.00850361, 0.0086867, 0.00876117, 0.00880911, 0.008848, 0.00887184, 0.00888386", \
            "0.0081006, 0.00836202, 0.00856822, 0.00866947, 0.00874592, 0.00880479, 0.00884268, 0.00886549", \
            "0.00807113, 0.00823813, 0.00842327, 0.0085404, 0.00864579, 0.00873026, 0.00879298, 0.008832", \
            "0.0081406, 0.00818788, 0.00830423, 0.00840278, 0.00851476, 0.00862224, 0.00871304, 0.00878014", \
            "0.00842077, 0.00830933, 0.00830764, 0.00834582, 0.00841514, 0.00850987, 0.00861147, 0.00870233", \
            "0.00916068, 0.0088042, 0.00860778, 0.00853461, 0.00850058, 0.00851085, 0.00856062, 0.00863527" \
          );
        }
        fall_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "-0.0023361, -0.00177267, -0.0015392, -0.0014576, -0.00140182, -0.00136491, -0.00134203, -0.00132837", \
            "-0.00262585, -0.00215551, -0.00181555, -0.00165931, -0.00153932, -0.00145338, -0.00139696, -0.00136134", \
            "-0.00275518, -0.00240871, -0.0020752, -0.00187959, -0.00170736, -0.00157024, -0.00147334, -0.00140898", \
            "-0.00282285, -0.00258293, -0.00231203, -0.00211743, -0.00191525, -0.00173127, -0.00158659, -0.00148348", \
            "-0.00283238, -0.00269872, -0.00251454, -0.0023619, -0.0021732, -0.00196613, -0.0017736, -0.00161789", \
            "-0.00273358, -0.00271168, -0.00262468, -0.00253294, -0.00240092, -0.00222581, -0.00202366, -0.00182513", \
            "-0.00242274, -0.00253144, -0.00256533, -0.00255143, -0.00250085, -0.00240466, -0.00225896, -0.00207328", \
            "-0.00165922, -0.00195326, -0.00215528, -0.0022556, -0.00232862, -0.00235841, -0.00233149, -0.00224127" \
          );
        }
      }
    }
  }
}
