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
      capacitance : 0.00903343;
      rise_capacitance : 0.00903387;
      fall_capacitance : 0.009033;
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
            "0.02559, 0.06505, 0.12746, 0.1948, 0.30604, 0.49224, 0.80253, 1.3197", \
            "0.03987, 0.08476, 0.14775, 0.21519, 0.32652, 0.51277, 0.8231, 1.3403", \
            "0.05525, 0.1114, 0.17768, 0.24555, 0.35696, 0.54327, 0.85364, 1.3708", \
            "0.07374, 0.14896, 0.22415, 0.29503, 0.40756, 0.59395, 0.90434, 1.4215", \
            "0.09961, 0.20895, 0.30503, 0.38618, 0.50591, 0.69565, 1.0063, 1.5236", \
            "0.13364, 0.29797, 0.43469, 0.53999, 0.68213, 0.88903, 1.2091, 1.728", \
            "0.17535, 0.42173, 0.62827, 0.7798, 0.9714, 1.2263, 1.5861, 2.1294", \
            "0.2226, 0.5864, 0.8997, 1.1303, 1.4129, 1.7674, 2.2274, 2.8588" \
          );
        }
        rise_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.01352, 0.06512, 0.15287, 0.24801, 0.40535, 0.6688, 1.10788, 1.8397", \
            "0.01975, 0.06777, 0.15334, 0.24804, 0.40535, 0.6688, 1.10782, 1.8397", \
            "0.02932, 0.07639, 0.15738, 0.24972, 0.40566, 0.66879, 1.10788, 1.8397", \
            "0.04347, 0.094, 0.17054, 0.25817, 0.40951, 0.6697, 1.10783, 1.8397", \
            "0.06688, 0.12999, 0.20546, 0.28754, 0.4298, 0.67973, 1.1108, 1.8397", \
            "0.10447, 0.19461, 0.27928, 0.36019, 0.49402, 0.72738, 1.1372, 1.8494", \
            "0.1633, 0.30097, 0.4145, 0.5067, 0.6423, 0.8645, 1.2458, 1.9165", \
            "0.2564, 0.4686, 0.6396, 0.7651, 0.9284, 1.1631, 1.5332, 2.1585" \
          );
        }
        cell_fall (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.024647, 0.057258, 0.107438, 0.161642, 0.251226, 0.40119, 0.651105, 1.06762", \
            "0.03895, 0.079133, 0.130962, 0.185252, 0.274867, 0.424851, 0.674779, 1.0913", \
            "0.054592, 0.10666, 0.163992, 0.21999, 0.310018, 0.460003, 0.709934, 1.12646", \
            "0.073901, 0.144385, 0.212626, 0.273845, 0.367354, 0.518495, 0.768387, 1.18489", \
            "0.101302, 0.204561, 0.29434, 0.368026, 0.473016, 0.632361, 0.885871, 1.30234", \
            "0.138627, 0.295831, 0.424079, 0.522446, 0.653206, 0.837316, 1.1099, 1.53665", \
            "0.18713, 0.42513, 0.62101, 0.7631, 0.94233, 1.17922, 1.50352, 1.97361", \
            "0.24748, 0.60148, 0.90356, 1.12268, 1.38803, 1.72049, 2.14965, 2.72531" \
          );
        }
        fall_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.011167, 0.04948, 0.115433, 0.187272, 0.306082, 0.505018, 0.83658, 1.38918", \
            "0.017379, 0.054397, 0.117259, 0.187848, 0.30611, 0.505019, 0.836581, 1.38919", \
            "0.026316, 0.065036, 0.125078, 0.192564, 0.308075, 0.50534, 0.836577, 1.38918", \
            "0.039954, 0.083195, 0.142775, 0.207316, 0.317707, 0.509683, 0.837531, 1.38918", \
            "0.062916, 0.117668, 0.180688, 0.244517, 0.34989, 0.532366, 0.848651, 1.39232", \
            "0.099368, 0.180139, 0.252821, 0.32053, 0.426604, 0.60172, 0.90133, 1.42124", \
            "0.15679, 0.28468, 0.3828, 0.46151, 0.57719, 0.75682, 1.04807, 1.5403", \
            "0.24762, 0.44871, 0.60341, 0.71211, 0.85203, 1.05283, 1.35733, 1.84471" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.00876838, 0.00946208, 0.00960679, 0.00965085, 0.00967891, 0.00969725, 0.00970801, 0.00971443", \
            "0.00848927, 0.00917264, 0.00944176, 0.0095396, 0.00960655, 0.00965081, 0.00967885, 0.00969607", \
            "0.00837065, 0.00892942, 0.00925827, 0.0094046, 0.00951259, 0.00958925, 0.00963997, 0.00967015", \
            "0.00832039, 0.00872702, 0.00905155, 0.00923072, 0.0093819, 0.00949852, 0.0095784, 0.00963126", \
            "0.00835389, 0.00857289, 0.00882885, 0.00900823, 0.00918857, 0.00934947, 0.00947255, 0.00955781", \
            "0.00855807, 0.00853972, 0.00867536, 0.00880517, 0.00896715, 0.00914533, 0.00931053, 0.00944223", \
            "0.00913327, 0.00876864, 0.00871507, 0.00874681, 0.0088278, 0.00895629, 0.0091161, 0.00927695", \
            "0.0105358, 0.00958796, 0.00920974, 0.00906209, 0.00897676, 0.0089627, 0.00901882, 0.00913" \
          );
        }
        fall_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "-0.00136478, -0.000693618, -0.000590878, -0.000561553, -0.000543701, -0.000532701, -0.000526013, -0.000521971", \
            "-0.0017059, -0.000924381, -0.000703661, -0.00063314, -0.000587675, -0.000558865, -0.000541078, -0.000530277", \
            "-0.00186436, -0.00116395, -0.000848152, -0.000731295, -0.000651456, -0.000598919, -0.000565758, -0.000545259", \
            "-0.00193709, -0.00140248, -0.00103574, -0.000870635, -0.000747117, -0.000661079, -0.000605011, -0.000569495", \
            "-0.00191621, -0.00161299, -0.00127809, -0.00107904, -0.000905791, -0.000771476, -0.000677362, -0.000615411", \
            "-0.00171331, -0.00168596, -0.00148577, -0.00131232, -0.00112047, -0.000941819, -0.000799132, -0.000696821", \
            "-0.0011304, -0.00147022, -0.00148915, -0.00142289, -0.0012979, -0.00113264, -0.000963641, -0.00082017", \
            "0.000283323, -0.000631639, -0.000997975, -0.00112948, -0.00118756, -0.00116291, -0.001068, -0.000939097" \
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
      capacitance : 0.00617615;
      rise_capacitance : 0.00617609;
      fall_capacitance : 0.0061762;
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
            "0.078948, 0.123489, 0.186609, 0.254138, 0.365499, 0.551763, 0.862086, 1.37923", \
            "0.101052, 0.145579, 0.208744, 0.276325, 0.387725, 0.574011, 0.88435, 1.40149", \
            "0.129536, 0.174553, 0.23768, 0.30527, 0.416675, 0.602979, 0.913321, 1.43047", \
            "0.16902, 0.215387, 0.278413, 0.345952, 0.457329, 0.643595, 0.953918, 1.47105", \
            "0.232191, 0.282121, 0.34496, 0.412337, 0.523582, 0.709721, 1.01993, 1.53697", \
            "0.327575, 0.385957, 0.448796, 0.515716, 0.626596, 0.812416, 1.12233, 1.63913", \
            "0.46159, 0.53726, 0.6029, 0.66884, 0.77867, 0.96368, 1.27294, 1.78918", \
            "0.64255, 0.74346, 0.82082, 0.88717, 0.995, 1.17818, 1.48599, 2.001" \
          );
        }
        rise_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.020138, 0.070264, 0.157263, 0.252259, 0.409531, 0.672942, 1.112, 1.84378", \
            "0.020841, 0.0704, 0.15728, 0.252261, 0.409531, 0.672939, 1.11199, 1.84378", \
            "0.022876, 0.071019, 0.157455, 0.25233, 0.409552, 0.672942, 1.11199, 1.84378", \
            "0.026881, 0.072553, 0.158034, 0.25265, 0.4097, 0.672995, 1.112, 1.84378", \
            "0.035062, 0.076501, 0.159648, 0.25363, 0.410307, 0.673312, 1.11213, 1.8438", \
            "0.050715, 0.086449, 0.163821, 0.256089, 0.41193, 0.67439, 1.11273, 1.84406", \
            "0.07824, 0.11068, 0.1759, 0.26265, 0.41569, 0.67699, 1.1145, 1.84512", \
            "0.11926, 0.15523, 0.20737, 0.28171, 0.42556, 0.68269, 1.11856, 1.84791" \
          );
        }
        cell_fall (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.08948, 0.13251, 0.18513, 0.23996, 0.32992, 0.48012, 0.73018, 1.1468", \
            "0.10911, 0.15211, 0.2048, 0.25967, 0.34965, 0.49986, 0.74992, 1.1666", \
            "0.13621, 0.17962, 0.23243, 0.28732, 0.37731, 0.52752, 0.77759, 1.1941", \
            "0.17505, 0.21981, 0.27285, 0.32778, 0.41776, 0.56794, 0.81794, 1.2345", \
            "0.23781, 0.28609, 0.33974, 0.39471, 0.48464, 0.63472, 0.8846, 1.3011", \
            "0.3314, 0.38763, 0.44286, 0.49785, 0.58758, 0.73743, 0.987, 1.4031", \
            "0.46087, 0.53221, 0.59217, 0.6476, 0.7368, 0.8859, 1.1349, 1.5505", \
            "0.6324, 0.7267, 0.798, 0.8564, 0.9453, 1.093, 1.3406, 1.7551" \
          );
        }
        fall_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.02361, 0.06264, 0.1268, 0.19783, 0.31625, 0.51505, 0.84654, 1.3991", \
            "0.02385, 0.06272, 0.12681, 0.19783, 0.31625, 0.51504, 0.84654, 1.3991", \
            "0.02515, 0.06332, 0.12702, 0.19791, 0.31627, 0.51505, 0.84653, 1.3991", \
            "0.02849, 0.06513, 0.12789, 0.19837, 0.31646, 0.5151, 0.84652, 1.3991", \
            "0.03627, 0.07003, 0.13057, 0.20001, 0.31738, 0.51555, 0.8467, 1.3991", \
            "0.0521, 0.08159, 0.13737, 0.20446, 0.32012, 0.51723, 0.8477, 1.3996", \
            "0.079, 0.10596, 0.1537, 0.2153, 0.3268, 0.5215, 0.8506, 1.4014", \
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
            "0.0147934, 0.0163186, 0.0167875, 0.0169192, 0.0169926, 0.0170314, 0.0170529, 0.0170636", \
            "0.0145244, 0.0158991, 0.0164483, 0.0166362, 0.0167485, 0.0168111, 0.0168477, 0.0168584", \
            "0.014258, 0.0154869, 0.0160714, 0.0163122, 0.0164753, 0.0165767, 0.0166317, 0.016664", \
            "0.0140156, 0.0150954, 0.0156826, 0.0159645, 0.0161815, 0.0163283, 0.0164157, 0.0164696", \
            "0.0138213, 0.0147201, 0.015283, 0.0155907, 0.0158596, 0.0160659, 0.0162105, 0.0162967", \
            "0.0137878, 0.0144679, 0.0149794, 0.0152915, 0.0155917, 0.0158531, 0.0160484, 0.0161995", \
            "0.0140974, 0.0144835, 0.0149178, 0.0152094, 0.015515, 0.0158098, 0.0160591, 0.0162534", \
            "0.0151443, 0.0150319, 0.0153561, 0.0156044, 0.0158906, 0.0161919, 0.0164801, 0.0167176" \
          );
        }
        fall_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0222484, 0.0239239, 0.0243263, 0.0244373, 0.024503, 0.0245418, 0.0245645, 0.024578", \
            "0.021975, 0.0235354, 0.0240141, 0.0241589, 0.0242464, 0.0242978, 0.0243276, 0.0243452", \
            "0.0217257, 0.0231455, 0.0236976, 0.0238911, 0.0240147, 0.0240917, 0.0241371, 0.0241635", \
            "0.0215105, 0.0227666, 0.0233712, 0.0236189, 0.023793, 0.0239071, 0.0239773, 0.0240185", \
            "0.0213403, 0.0223902, 0.0230163, 0.0233168, 0.0235528, 0.0237206, 0.0238296, 0.0238953", \
            "0.0213291, 0.0221212, 0.0227202, 0.0230543, 0.0233447, 0.0235725, 0.0237317, 0.0238392", \
            "0.0216652, 0.0221038, 0.0226264, 0.0229605, 0.0232843, 0.0235671, 0.0237858, 0.0239393", \
            "0.0227546, 0.0226149, 0.0230092, 0.0233078, 0.023633, 0.0239497, 0.0242209, 0.0244285" \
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
      capacitance : 0.0044932;
      rise_capacitance : 0.00449337;
      fall_capacitance : 0.00449303;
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
            "0.101647, 0.1476, 0.205501, 0.266764, 0.36761, 0.536167, 0.816907, 1.28469", \
            "0.124349, 0.170299, 0.22822, 0.289511, 0.390381, 0.558952, 0.8397, 1.30749", \
            "0.15522, 0.201805, 0.259707, 0.320981, 0.421835, 0.590407, 0.871161, 1.33895", \
            "0.199374, 0.247828, 0.305741, 0.366937, 0.467718, 0.636217, 0.916948, 1.38472", \
            "0.271791, 0.324861, 0.383022, 0.444026, 0.544601, 0.712891, 0.993461, 1.46109", \
            "0.384046, 0.446706, 0.506236, 0.566886, 0.666986, 0.834846, 1.11497, 1.58224", \
            "0.54793, 0.62873, 0.69387, 0.75434, 0.85336, 1.0202, 1.29943, 1.76593", \
            "0.77498, 0.88297, 0.96378, 1.02785, 1.12569, 1.29018, 1.56744, 2.03226" \
          );
        }
        rise_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.027097, 0.070151, 0.146906, 0.232329, 0.37445, 0.612748, 1.01002, 1.67222", \
            "0.027536, 0.070275, 0.146926, 0.232331, 0.37445, 0.612752, 1.01003, 1.67223", \
            "0.029466, 0.071072, 0.147161, 0.232411, 0.37447, 0.612749, 1.01003, 1.67222", \
            "0.033752, 0.073289, 0.148029, 0.232825, 0.374639, 0.612802, 1.01003, 1.67223", \
            "0.042915, 0.07902, 0.150616, 0.234257, 0.375404, 0.613195, 1.01018, 1.67225", \
            "0.060123, 0.092285, 0.157454, 0.23822, 0.37769, 0.61458, 1.01096, 1.67259", \
            "0.09148, 0.12137, 0.17538, 0.24901, 0.38361, 0.61814, 1.01332, 1.67398", \
            "0.14085, 0.17519, 0.21962, 0.27943, 0.40071, 0.62706, 1.01892, 1.67782" \
          );
        }
        cell_fall (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0946, 0.14349, 0.20433, 0.26802, 0.3726, 0.54726, 0.83807, 1.3226", \
            "0.11462, 0.16344, 0.22435, 0.28808, 0.39269, 0.56736, 0.85817, 1.3427", \
            "0.14231, 0.19144, 0.25243, 0.31618, 0.42081, 0.59549, 0.88632, 1.3708", \
            "0.18231, 0.23262, 0.29375, 0.35751, 0.46211, 0.63677, 0.92754, 1.4121", \
            "0.24748, 0.3011, 0.36264, 0.42637, 0.53089, 0.70541, 0.9961, 1.4805", \
            "0.34562, 0.40693, 0.46964, 0.53327, 0.6375, 0.81173, 1.102, 1.5861", \
            "0.48216, 0.55891, 0.62557, 0.6893, 0.7928, 0.9663, 1.2559, 1.7393", \
            "0.6627, 0.7636, 0.8411, 0.9067, 1.0093, 1.1812, 1.4694, 1.9515" \
          );
        }
        fall_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.02578, 0.07081, 0.14545, 0.228, 0.36546, 0.59606, 0.98054, 1.6214", \
            "0.02596, 0.07087, 0.14547, 0.22801, 0.36546, 0.59606, 0.98054, 1.6214", \
            "0.02717, 0.07136, 0.14561, 0.22806, 0.36547, 0.59606, 0.98058, 1.6214", \
            "0.0304, 0.07297, 0.1463, 0.22838, 0.36558, 0.59609, 0.98059, 1.6214", \
            "0.0382, 0.07752, 0.14861, 0.22971, 0.36627, 0.59638, 0.9806, 1.6214", \
            "0.05425, 0.08859, 0.15481, 0.23361, 0.36861, 0.59778, 0.9813, 1.6217", \
            "0.08233, 0.11294, 0.1701, 0.2435, 0.3746, 0.6015, 0.9838, 1.623", \
            "0.1264, 0.1576, 0.2042, 0.2672, 0.3889, 0.6101, 0.9896, 1.6271" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0144552, 0.0158058, 0.0163004, 0.0164591, 0.0165552, 0.0166124, 0.0166425, 0.016664", \
            "0.0142877, 0.0155261, 0.0160638, 0.0162582, 0.0163813, 0.0164558, 0.0165021, 0.0165236", \
            "0.0141079, 0.0152217, 0.0157776, 0.016012, 0.0161739, 0.0162776, 0.0163401, 0.0163724", \
            "0.0139366, 0.0149149, 0.0154677, 0.0157344, 0.0159407, 0.0160832, 0.0161781, 0.0162319", \
            "0.0138056, 0.0146069, 0.0151307, 0.015419, 0.0156685, 0.0158617, 0.0159945, 0.0160699", \
            "0.0138171, 0.0143782, 0.0148487, 0.0151382, 0.0154168, 0.0156597, 0.0158432, 0.0159727", \
            "0.0141765, 0.0143536, 0.0147406, 0.0150085, 0.0152925, 0.0155657, 0.0157999, 0.0159834", \
            "0.0152904, 0.0147477, 0.0150083, 0.0152297, 0.0154899, 0.0157674, 0.0160265, 0.0162532" \
          );
        }
        fall_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0197773, 0.0214007, 0.0218625, 0.022001, 0.0220868, 0.0221394, 0.0221708, 0.0221897", \
            "0.0196157, 0.0211281, 0.0216534, 0.0218239, 0.0219309, 0.0219961, 0.0220349, 0.022058", \
            "0.0194376, 0.0208092, 0.0213925, 0.0216093, 0.0217531, 0.0218448, 0.0218999, 0.021932", \
            "0.019266, 0.0204721, 0.0210921, 0.0213591, 0.0215523, 0.0216817, 0.0217627, 0.0218113", \
            "0.0191199, 0.0201162, 0.0207414, 0.0210555, 0.0213091, 0.0214926, 0.0216152, 0.0216911", \
            "0.019102, 0.0198351, 0.0204184, 0.0207568, 0.0210618, 0.0213086, 0.0214852, 0.0216026", \
            "0.0193769, 0.0197446, 0.0202406, 0.0205691, 0.0208988, 0.0211961, 0.0214336, 0.0216043", \
            "0.0203052, 0.0200513, 0.0204088, 0.0206917, 0.0210113, 0.0213343, 0.0216213, 0.0218483" \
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
      capacitance : 0.00790889;
      rise_capacitance : 0.00790953;
      fall_capacitance : 0.00790824;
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
            "0.01933, 0.03049, 0.04779, 0.06626, 0.09678, 0.14785, 0.23296, 0.3748", \
            "0.03104, 0.0472, 0.06722, 0.08653, 0.11734, 0.16842, 0.25354, 0.3954", \
            "0.0426, 0.06615, 0.09173, 0.1139, 0.14678, 0.19889, 0.2841, 0.4259", \
            "0.05559, 0.08987, 0.12471, 0.15253, 0.19073, 0.24697, 0.33447, 0.4767", \
            "0.0721, 0.12367, 0.17541, 0.21439, 0.26456, 0.33236, 0.4293, 0.5771", \
            "0.08904, 0.16822, 0.24721, 0.30616, 0.379, 0.47151, 0.5929, 0.7619", \
            "0.09729, 0.21984, 0.34167, 0.4323, 0.544, 0.682, 0.8528, 1.0724", \
            "0.0751, 0.2636, 0.4531, 0.5935, 0.7656, 0.9781, 1.2378, 1.5553" \
          );
        }
        rise_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.00924, 0.02196, 0.04532, 0.07121, 0.11432, 0.18661, 0.30711, 0.508", \
            "0.01537, 0.02798, 0.04955, 0.07383, 0.11547, 0.18689, 0.3071, 0.5079", \
            "0.02388, 0.03825, 0.05947, 0.08232, 0.12153, 0.19001, 0.30812, 0.5079", \
            "0.03604, 0.05447, 0.07732, 0.09987, 0.13709, 0.20166, 0.31463, 0.5104", \
            "0.05692, 0.08292, 0.11146, 0.13616, 0.17346, 0.23495, 0.3407, 0.5261", \
            "0.09236, 0.13042, 0.1709, 0.20267, 0.24573, 0.30919, 0.4111, 0.5841", \
            "0.1514, 0.20954, 0.26887, 0.3149, 0.3733, 0.4505, 0.56, 0.7298", \
            "0.2484, 0.3408, 0.431, 0.499, 0.5849, 0.6942, 0.8342, 1.0257" \
          );
        }
        cell_fall (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.050001, 0.09751, 0.175738, 0.259196, 0.396607, 0.626263, 1.00874, 1.646", \
            "0.069178, 0.118558, 0.197622, 0.281582, 0.419437, 0.649432, 1.03214, 1.66955", \
            "0.093428, 0.149216, 0.230991, 0.315453, 0.453631, 0.683957, 1.06693, 1.70454", \
            "0.126257, 0.19437, 0.284089, 0.371599, 0.511049, 0.741614, 1.12487, 1.76272", \
            "0.178145, 0.269969, 0.378638, 0.476323, 0.623476, 0.858011, 1.24166, 1.87976", \
            "0.25622, 0.389958, 0.535466, 0.656406, 0.826526, 1.0799, 1.47475, 2.11511", \
            "0.3711, 0.57297, 0.78266, 0.94737, 1.1664, 1.4694, 1.9078, 2.57711", \
            "0.54707, 0.84292, 1.16038, 1.4012, 1.70717, 2.10916, 2.65015, 3.41583" \
          );
        }
        fall_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.029315, 0.086694, 0.18845, 0.298681, 0.480983, 0.786244, 1.295, 2.14294", \
            "0.034441, 0.088783, 0.188797, 0.298681, 0.480983, 0.78624, 1.295, 2.14294", \
            "0.044301, 0.097202, 0.192825, 0.300394, 0.481289, 0.786246, 1.295, 2.14294", \
            "0.060467, 0.115064, 0.206835, 0.309677, 0.485668, 0.78732, 1.295, 2.14294", \
            "0.090266, 0.151211, 0.24331, 0.341484, 0.50876, 0.799207, 1.29876, 2.14303", \
            "0.141044, 0.218042, 0.318166, 0.417445, 0.57845, 0.85371, 1.33039, 2.15535", \
            "0.21794, 0.33436, 0.45582, 0.56556, 0.73235, 1.00179, 1.45387, 2.23595", \
            "0.32857, 0.51731, 0.69485, 0.8311, 1.02165, 1.30746, 1.75985, 2.50644" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.00855176, 0.00879662, 0.00886102, 0.00888062, 0.0088926, 0.00890093, 0.00890533, 0.00890871", \
            "0.00832197, 0.00864909, 0.00878142, 0.00882727, 0.00885706, 0.00887716, 0.00888913, 0.0088979", \
            "0.00818601, 0.00850415, 0.00868681, 0.00875998, 0.00881299, 0.008848, 0.00887076, 0.00888386", \
            "0.00809886, 0.00836104, 0.00856855, 0.0086698, 0.00874776, 0.00880587, 0.0088416, 0.00886549", \
            "0.00806676, 0.00823532, 0.00842273, 0.00853964, 0.00864612, 0.00873134, 0.00879298, 0.00882984", \
            "0.00813805, 0.00818745, 0.00830359, 0.00840224, 0.00851433, 0.00862332, 0.00871304, 0.00877798", \
            "0.0084216, 0.00830933, 0.00830775, 0.00834636, 0.00841611, 0.00851095, 0.00861147, 0.00870125", \
            "0.00916234, 0.0088055, 0.00860897, 0.0085358, 0.00850155, 0.00851085, 0.0085617, 0.00863419" \
          );
        }
        fall_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "-0.0023361, -0.00177267, -0.00153548, -0.00145278, -0.00139714, -0.00136088, -0.00133818, -0.00132419", \
            "-0.00262585, -0.00215551, -0.00181329, -0.00165493, -0.00153396, -0.00144857, -0.00139212, -0.00135621", \
            "-0.00275463, -0.00240835, -0.00207463, -0.00187768, -0.00170394, -0.00156753, -0.00147068, -0.00140616", \
            "-0.00282267, -0.00258248, -0.00231133, -0.00211694, -0.00191425, -0.00173078, -0.00158643, -0.00148317", \
            "-0.00283128, -0.00269803, -0.00251392, -0.00236131, -0.0021729, -0.00196615, -0.00177356, -0.00161806", \
            "-0.00273303, -0.00271087, -0.00262414, -0.00253257, -0.0024007, -0.00222588, -0.0020236, -0.00182553", \
            "-0.00242182, -0.00253019, -0.00256436, -0.00255067, -0.00250065, -0.0024046, -0.002259, -0.00207352", \
            "-0.00165973, -0.00195259, -0.00215462, -0.00225515, -0.00232848, -0.00235839, -0.00233145, -0.0022413" \
          );
        }
      }
    }
  }
}
