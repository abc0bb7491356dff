/* written by hfo liberty typ_1p20V_25C */
library (hfo_stdcell_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  operating_conditions (hfo_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hfo_stdcell_typ_1p20V_25C;
  lu_table_template (delay_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_8x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (hfo_inv_3) {
    area : 9.072;
    cell_footprint : "inv";
    cell_leakage_power : 173.993;
    leakage_power () {
      value : 112.443;
      when : "!A&Y";
    }
    leakage_power () {
      value : 235.543;
      when : "A&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0093783;
      rise_capacitance : 0.00937792;
      fall_capacitance : 0.00937867;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 1.2228;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.01676, 0.05071, 0.10485, 0.16324, 0.25968, 0.42125, 0.69049, 1.1392", \
            "0.02569, 0.06397, 0.11827, 0.17677, 0.27334, 0.43496, 0.70424, 1.153", \
            "0.03334, 0.08408, 0.13836, 0.19691, 0.29355, 0.45523, 0.72454, 1.1733", \
            "0.04141, 0.11282, 0.172, 0.23054, 0.3272, 0.48892, 0.75827, 1.207", \
            "0.05142, 0.15304, 0.23612, 0.29838, 0.39501, 0.55668, 0.826, 1.2748", \
            "0.06276, 0.20565, 0.32825, 0.41893, 0.53114, 0.6929, 0.9621, 1.4108", \
            "0.07343, 0.27096, 0.44893, 0.58385, 0.75124, 0.9599, 1.2347, 1.6832", \
            "0.0794, 0.3482, 0.5997, 0.7961, 1.0448, 1.3575, 1.7444, 2.2286" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.00888, 0.05548, 0.13366, 0.21837, 0.35845, 0.593, 0.98392, 1.6355", \
            "0.01653, 0.05562, 0.13366, 0.21837, 0.35845, 0.59299, 0.98393, 1.6354", \
            "0.02499, 0.06158, 0.13366, 0.21837, 0.35844, 0.59299, 0.98393, 1.6355", \
            "0.03593, 0.07985, 0.14003, 0.21882, 0.35844, 0.59299, 0.9839, 1.6355", \
            "0.05325, 0.11679, 0.17102, 0.23624, 0.36181, 0.59298, 0.9839, 1.6355", \
            "0.0809, 0.1741, 0.24888, 0.30598, 0.40668, 0.60745, 0.9839, 1.6355", \
            "0.12731, 0.26098, 0.3732, 0.45535, 0.55849, 0.7163, 1.0332, 1.6389", \
            "0.2091, 0.3954, 0.5613, 0.6854, 0.8379, 1.0288, 1.2863, 1.7821" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.015791, 0.042882, 0.08593, 0.132376, 0.20911, 0.337708, 0.552016, 0.90918", \
            "0.024838, 0.056908, 0.100102, 0.146638, 0.223474, 0.352105, 0.566431, 0.923613", \
            "0.033242, 0.077955, 0.121247, 0.167825, 0.244709, 0.373364, 0.587711, 0.94491", \
            "0.042706, 0.106373, 0.156627, 0.203158, 0.280051, 0.408699, 0.623052, 0.98025", \
            "0.055466, 0.147615, 0.220891, 0.274494, 0.35122, 0.479794, 0.6941, 1.05127", \
            "0.072264, 0.204427, 0.313988, 0.39402, 0.49229, 0.6228, 0.8368, 1.19379", \
            "0.09375, 0.27992, 0.44188, 0.56253, 0.71075, 0.89403, 1.12312, 1.47936", \
            "0.12092, 0.37842, 0.61209, 0.79101, 1.01455, 1.29245, 1.63331, 2.0524" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.006928, 0.041208, 0.099278, 0.162189, 0.26624, 0.440435, 0.730772, 1.21468", \
            "0.013819, 0.041675, 0.099277, 0.162189, 0.26623, 0.44044, 0.73077, 1.21468", \
            "0.02179, 0.048459, 0.099593, 0.162194, 0.266241, 0.440438, 0.730766, 1.21468", \
            "0.032388, 0.067075, 0.107817, 0.163793, 0.266241, 0.440441, 0.730765, 1.21468", \
            "0.049555, 0.101055, 0.141128, 0.184579, 0.27277, 0.440444, 0.730758, 1.21468", \
            "0.077335, 0.155315, 0.214156, 0.257687, 0.323723, 0.46261, 0.73202, 1.21468", \
            "0.12401, 0.24014, 0.33081, 0.39545, 0.4751, 0.5823, 0.79717, 1.22656", \
            "0.20606, 0.3741, 0.51298, 0.61331, 0.73414, 0.88261, 1.06994, 1.39757" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.0107574, 0.0118261, 0.0120795, 0.0121079, 0.012128, 0.0121595, 0.0121791, 0.0121905", \
            "0.0106851, 0.011407, 0.0118238, 0.0119747, 0.0120596, 0.0121355, 0.0121851, 0.0122145", \
            "0.0109577, 0.0111895, 0.0115826, 0.0117887, 0.0119432, 0.0120658, 0.012149, 0.0121905", \
            "0.0116332, 0.0112657, 0.0114458, 0.0116267, 0.0118075, 0.0119638, 0.0120818, 0.0121665", \
            "0.013275, 0.0119977, 0.0116977, 0.0116866, 0.0117655, 0.0118894, 0.0120122, 0.0121064", \
            "0.0169756, 0.0142729, 0.0131292, 0.0126501, 0.0123318, 0.012176, 0.0121392, 0.0121663", \
            "0.0249018, 0.0200574, 0.0174346, 0.0160639, 0.0148551, 0.0138906, 0.013219, 0.0128021", \
            "0.0413722, 0.0336278, 0.0284765, 0.025493, 0.0225623, 0.0198349, 0.0175157, 0.0157176" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "-0.00232937, -0.00122094, -0.00100627, -0.000932529, -0.000912411, -0.000888073, -0.000872896, -0.000863785", \
            "-0.00250129, -0.00160771, -0.00122585, -0.00109032, -0.000998497, -0.000939735, -0.000902433, -0.000879586", \
            "-0.00228017, -0.00186025, -0.00143798, -0.00124892, -0.00110793, -0.00101131, -0.000947926, -0.000908199", \
            "-0.00164483, -0.00186383, -0.00158614, -0.00139426, -0.00122434, -0.00109435, -0.00100325, -0.000943522", \
            "-0.0000429283, -0.00124187, -0.00141492, -0.00136642, -0.00126136, -0.00114574, -0.00104775, -0.000976025", \
            "0.00362237, 0.000907277, -0.000146178, -0.000540615, -0.000774439, -0.000878572, -0.000904865, -0.00089957", \
            "0.011523, 0.00655163, 0.00393936, 0.00263288, 0.00152869, 0.000682304, 0.000102525, -0.000267673", \
            "0.0279794, 0.0199868, 0.0146913, 0.0116927, 0.00882584, 0.0062359, 0.00409488, 0.00246607" \
          );
        }
      }
    }
  }
  cell (hfo_buf_6) {
    area : 19.9584;
    cell_footprint : "buf";
    cell_leakage_power : 498.461;
    leakage_power () {
      value : 567.202;
      when : "!A&!X";
    }
    leakage_power () {
      value : 429.72;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00839812;
      rise_capacitance : 0.00839783;
      fall_capacitance : 0.00839842;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4511;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.045935, 0.0839, 0.138486, 0.197074, 0.293796, 0.45575, 0.725608, 1.17533", \
            "0.059788, 0.097542, 0.152226, 0.210915, 0.307741, 0.469714, 0.739583, 1.18932", \
            "0.079283, 0.117011, 0.171705, 0.230443, 0.327312, 0.489324, 0.759218, 1.20897", \
            "0.103545, 0.143055, 0.197491, 0.256153, 0.353018, 0.515033, 0.78494, 1.23469", \
            "0.137757, 0.181242, 0.235468, 0.294008, 0.390601, 0.552468, 0.82229, 1.27201", \
            "0.183854, 0.234939, 0.28901, 0.347099, 0.44353, 0.60517, 0.87465, 1.32416", \
            "0.24472, 0.3076, 0.36405, 0.42151, 0.51728, 0.67844, 0.9477, 1.39676", \
            "0.32433, 0.40237, 0.4686, 0.52695, 0.62251, 0.78346, 1.05221, 1.50084" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.012883, 0.058666, 0.136656, 0.221477, 0.361868, 0.596926, 0.988718, 1.64173", \
            "0.012928, 0.058681, 0.136657, 0.221492, 0.361857, 0.596926, 0.988721, 1.64172", \
            "0.014753, 0.058785, 0.136658, 0.221494, 0.361863, 0.596929, 0.988716, 1.64172", \
            "0.019435, 0.060066, 0.136869, 0.221503, 0.361868, 0.59693, 0.98872, 1.64173", \
            "0.027189, 0.063793, 0.138203, 0.22224, 0.362155, 0.596925, 0.988722, 1.64173", \
            "0.038884, 0.072238, 0.141371, 0.224042, 0.36341, 0.597744, 0.98899, 1.64173", \
            "0.05692, 0.09021, 0.15002, 0.22861, 0.36602, 0.59967, 0.99027, 1.64244", \
            "0.08495, 0.12267, 0.17341, 0.24334, 0.37463, 0.60517, 0.9939, 1.64453" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.05304, 0.08812, 0.13243, 0.17927, 0.25635, 0.38534, 0.6002, 0.9582", \
            "0.06628, 0.10124, 0.14563, 0.19253, 0.2697, 0.39871, 0.61357, 0.9716", \
            "0.08568, 0.12062, 0.16508, 0.21203, 0.28924, 0.41826, 0.63314, 0.9912", \
            "0.11039, 0.14757, 0.19202, 0.2389, 0.3161, 0.44511, 0.65998, 1.018", \
            "0.14453, 0.1859, 0.2311, 0.27812, 0.35503, 0.48379, 0.6985, 1.0565", \
            "0.18939, 0.2378, 0.28425, 0.33104, 0.40797, 0.53685, 0.7511, 1.1087", \
            "0.2467, 0.30545, 0.35602, 0.40312, 0.47959, 0.6078, 0.8221, 1.1795", \
            "0.3183, 0.3906, 0.4512, 0.5014, 0.5789, 0.7075, 0.9214, 1.2783" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.01471, 0.04897, 0.10581, 0.16846, 0.2726, 0.44714, 0.73809, 1.2231", \
            "0.01474, 0.049, 0.10581, 0.16847, 0.2726, 0.44713, 0.7381, 1.223", \
            "0.01584, 0.04919, 0.10584, 0.16848, 0.2726, 0.44713, 0.7381, 1.223", \
            "0.02061, 0.05124, 0.10638, 0.16859, 0.27262, 0.44713, 0.73809, 1.2231", \
            "0.02854, 0.05669, 0.10942, 0.17028, 0.27336, 0.44722, 0.738, 1.2231", \
            "0.04076, 0.06692, 0.11492, 0.17393, 0.27591, 0.44894, 0.7389, 1.2231", \
            "0.05922, 0.0857, 0.12729, 0.18176, 0.28037, 0.4521, 0.7413, 1.2247", \
            "0.0876, 0.1174, 0.1545, 0.2021, 0.2941, 0.4607, 0.7469, 1.2286" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.0198119, 0.02238, 0.0229526, 0.0230983, 0.0231531, 0.0231998, 0.0232266, 0.0232392", \
            "0.0192947, 0.0214835, 0.0222398, 0.0225031, 0.0227163, 0.0228038, 0.0228545, 0.0228792", \
            "0.0190978, 0.0208691, 0.0217237, 0.0220482, 0.0222327, 0.0223837, 0.0224705, 0.0225311", \
            "0.0194309, 0.0206842, 0.0215532, 0.0219653, 0.0222842, 0.0225036, 0.0226504, 0.022735", \
            "0.0208042, 0.0212672, 0.0220367, 0.0224787, 0.0228624, 0.0231634, 0.0233702, 0.0235149", \
            "0.0244718, 0.0235612, 0.0241075, 0.024504, 0.0249128, 0.025275, 0.0255538, 0.0257585", \
            "0.0328115, 0.0295556, 0.0296891, 0.0299632, 0.0303096, 0.0306743, 0.0310011, 0.0312657", \
            "0.0503373, 0.0433133, 0.0427208, 0.0427237, 0.0428961, 0.0431648, 0.0434796, 0.0437802" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.0320416, 0.03464, 0.0351614, 0.0352675, 0.0353434, 0.0353965, 0.0354259, 0.0354434", \
            "0.0315803, 0.0339069, 0.0345742, 0.0347703, 0.0348798, 0.0349591, 0.0350051, 0.0350334", \
            "0.0314706, 0.0333971, 0.034217, 0.0345126, 0.034705, 0.0348329, 0.0349101, 0.0349477", \
            "0.0319268, 0.0332828, 0.0341704, 0.0345408, 0.0348134, 0.034995, 0.0351105, 0.0351815", \
            "0.0335309, 0.0339124, 0.034754, 0.035185, 0.0355261, 0.0357756, 0.0359387, 0.0360446", \
            "0.0374887, 0.0362473, 0.0368963, 0.0373181, 0.037705, 0.0380174, 0.0382429, 0.0383955", \
            "0.0460865, 0.0422596, 0.0424909, 0.0428171, 0.0431871, 0.0435316, 0.0438119, 0.0440138", \
            "0.0637593, 0.0560524, 0.0554813, 0.0555554, 0.0557885, 0.0560876, 0.0563822, 0.056626" \
          );
        }
      }
    }
  }
  cell (hfo_clkbuf_6) {
    area : 19.9584;
    cell_footprint : "clkbuf";
    cell_leakage_power : 523.974;
    leakage_power () {
      value : 588.97;
      when : "!A&!X";
    }
    leakage_power () {
      value : 458.978;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00922175;
      rise_capacitance : 0.00922092;
      fall_capacitance : 0.00922258;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.7109;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.046057, 0.084691, 0.139169, 0.197764, 0.294553, 0.456642, 0.726747, 1.1769", \
            "0.059814, 0.098299, 0.152859, 0.211532, 0.308407, 0.470511, 0.740623, 1.19078", \
            "0.079656, 0.118308, 0.172886, 0.231591, 0.328482, 0.490609, 0.760737, 1.2109", \
            "0.104639, 0.145795, 0.200179, 0.258813, 0.355703, 0.517817, 0.78794, 1.23811", \
            "0.140655, 0.186693, 0.2411, 0.299654, 0.396299, 0.558282, 0.82833, 1.27845", \
            "0.191571, 0.246081, 0.300691, 0.358921, 0.45552, 0.61733, 0.88708, 1.33701", \
            "0.26451, 0.33171, 0.38924, 0.4471, 0.5432, 0.70467, 0.97434, 1.42389", \
            "0.37227, 0.45619, 0.52374, 0.583, 0.67942, 0.84103, 1.11036, 1.55971" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.012022, 0.057486, 0.13547, 0.220422, 0.361039, 0.596472, 0.988893, 1.64295", \
            "0.012057, 0.057499, 0.13547, 0.220438, 0.361031, 0.596478, 0.988898, 1.64294", \
            "0.013843, 0.057608, 0.135475, 0.220441, 0.361038, 0.596474, 0.988895, 1.64296", \
            "0.018373, 0.058943, 0.135673, 0.220441, 0.361031, 0.596475, 0.988897, 1.64295", \
            "0.025507, 0.062783, 0.137099, 0.22119, 0.361324, 0.596482, 0.988901, 1.64296", \
            "0.036074, 0.071036, 0.140161, 0.222987, 0.362562, 0.59731, 0.98917, 1.64295", \
            "0.05199, 0.08776, 0.14841, 0.22725, 0.36498, 0.59914, 0.99043, 1.64368", \
            "0.07657, 0.11761, 0.17018, 0.24127, 0.37332, 0.60439, 0.99386, 1.64566" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.044, 0.0845, 0.14069, 0.20102, 0.30063, 0.46744, 0.74541, 1.2087", \
            "0.05718, 0.09757, 0.15387, 0.21429, 0.31399, 0.48082, 0.75879, 1.222", \
            "0.07448, 0.1154, 0.17176, 0.23222, 0.33196, 0.49882, 0.7768, 1.2401", \
            "0.0945, 0.13769, 0.19409, 0.25448, 0.3542, 0.52104, 0.79902, 1.2623", \
            "0.12068, 0.16782, 0.2245, 0.2851, 0.38457, 0.55126, 0.8291, 1.2924", \
            "0.15193, 0.20629, 0.26322, 0.32345, 0.42312, 0.58991, 0.8675, 1.3305", \
            "0.1849, 0.25094, 0.31038, 0.37047, 0.46971, 0.6361, 0.9139, 1.3767", \
            "0.2113, 0.2936, 0.3616, 0.4234, 0.5235, 0.6906, 0.9681, 1.4307" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.01143, 0.05604, 0.13059, 0.21189, 0.34649, 0.57188, 0.94757, 1.5737", \
            "0.0115, 0.05606, 0.13059, 0.21192, 0.3465, 0.57189, 0.94757, 1.5737", \
            "0.01354, 0.05627, 0.13061, 0.21192, 0.3465, 0.5719, 0.94757, 1.5737", \
            "0.01745, 0.05808, 0.13106, 0.21196, 0.3465, 0.57189, 0.94762, 1.5738", \
            "0.02409, 0.0616, 0.13294, 0.21318, 0.34708, 0.57191, 0.9476, 1.5737", \
            "0.03414, 0.06894, 0.13598, 0.21519, 0.34878, 0.57322, 0.9481, 1.5737", \
            "0.04972, 0.08421, 0.14401, 0.21982, 0.35145, 0.5754, 0.9498, 1.5748", \
            "0.0738, 0.1126, 0.1647, 0.2343, 0.3614, 0.582, 0.954, 1.5775" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.017336, 0.0195169, 0.0199084, 0.0200013, 0.0200124, 0.0200393, 0.0200511, 0.0200588", \
            "0.0167809, 0.0186649, 0.0192064, 0.019388, 0.0195611, 0.0196192, 0.019643, 0.0196627", \
            "0.0166783, 0.0181872, 0.0188307, 0.0190448, 0.0191411, 0.0192352, 0.019295, 0.0193267", \
            "0.0171548, 0.0181667, 0.0188474, 0.0191419, 0.019363, 0.0195111, 0.0196069, 0.0196625", \
            "0.0187568, 0.0189717, 0.0195912, 0.0199193, 0.020192, 0.0203989, 0.0205307, 0.0206223", \
            "0.0227449, 0.0215909, 0.0220364, 0.0223464, 0.0226443, 0.0228944, 0.0230862, 0.0232139", \
            "0.0314968, 0.0281397, 0.0282479, 0.0284656, 0.0287275, 0.0289896, 0.0292174, 0.0293931", \
            "0.049769, 0.04297, 0.0424531, 0.0424535, 0.0425894, 0.0427879, 0.0430158, 0.0432154" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.0302933, 0.0327703, 0.0331333, 0.0331841, 0.0332192, 0.0332484, 0.0332647, 0.0332749", \
            "0.0297605, 0.0319905, 0.0325368, 0.0326856, 0.0327473, 0.032808, 0.0328393, 0.03286", \
            "0.0296535, 0.0315384, 0.0322375, 0.0324828, 0.0326533, 0.0327549, 0.0328162, 0.0328408", \
            "0.0301032, 0.0314966, 0.0322732, 0.0325848, 0.032807, 0.032954, 0.0330471, 0.0331032", \
            "0.0316634, 0.0322633, 0.0330233, 0.0333985, 0.0336868, 0.0338911, 0.0340269, 0.0341124", \
            "0.0356017, 0.0348834, 0.0354997, 0.0358778, 0.0362195, 0.0364844, 0.0366729, 0.0368004", \
            "0.0443945, 0.0414963, 0.0417829, 0.042093, 0.0424264, 0.0427312, 0.042972, 0.0431456", \
            "0.0628085, 0.0564422, 0.0560932, 0.0561975, 0.0564218, 0.0566949, 0.0569554, 0.0571672" \
          );
        }
      }
    }
  }
  cell (hfo_invhs_4) {
    area : 10.8864;
    cell_footprint : "invhs";
    cell_leakage_power : 176.153;
    leakage_power () {
      value : 96.4838;
      when : "!A&Y";
    }
    leakage_power () {
      value : 255.823;
      when : "A&!Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00821458;
      rise_capacitance : 0.00821469;
      fall_capacitance : 0.00821448;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.4258;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.01284, 0.02107, 0.03388, 0.04767, 0.07041, 0.10858, 0.17222, 0.2783", \
            "0.01843, 0.03317, 0.04751, 0.06134, 0.08414, 0.12235, 0.18599, 0.292", \
            "0.0217, 0.0443, 0.06563, 0.08156, 0.10445, 0.14266, 0.20631, 0.3124", \
            "0.0224, 0.05517, 0.08633, 0.10929, 0.13769, 0.17636, 0.24004, 0.3461", \
            "0.01692, 0.06511, 0.11193, 0.14646, 0.18873, 0.24101, 0.30769, 0.4138", \
            "-0.00437, 0.06608, 0.13665, 0.18933, 0.25392, 0.33326, 0.4301, 0.5493", \
            "-0.0614, 0.03982, 0.14473, 0.22459, 0.32355, 0.4457, 0.5941, 0.7743", \
            "-0.1949, -0.0525, 0.1003, 0.2192, 0.3689, 0.5561, 0.7853, 1.0634" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.00702, 0.01561, 0.03392, 0.05396, 0.08713, 0.14259, 0.23503, 0.3891", \
            "0.01373, 0.02205, 0.03608, 0.05432, 0.08708, 0.14255, 0.23502, 0.3892", \
            "0.02188, 0.03345, 0.04623, 0.06079, 0.08932, 0.14257, 0.23503, 0.3891", \
            "0.03321, 0.04946, 0.06619, 0.07978, 0.10241, 0.14828, 0.23526, 0.3891", \
            "0.05193, 0.07641, 0.1001, 0.11841, 0.14252, 0.17843, 0.25097, 0.3912", \
            "0.08249, 0.1204, 0.15613, 0.18276, 0.21637, 0.26009, 0.3195, 0.4325", \
            "0.13316, 0.19162, 0.24725, 0.28793, 0.33792, 0.4006, 0.4803, 0.5848", \
            "0.2199, 0.3077, 0.3945, 0.4581, 0.5354, 0.6302, 0.7468, 0.8929" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.029922, 0.065031, 0.122803, 0.184246, 0.285201, 0.453903, 0.734744, 1.20259", \
            "0.043847, 0.07761, 0.135379, 0.197164, 0.298562, 0.467616, 0.748724, 1.21675", \
            "0.06123, 0.098477, 0.155616, 0.217297, 0.31882, 0.488107, 0.769466, 1.23771", \
            "0.083029, 0.13337, 0.190785, 0.252048, 0.353338, 0.522626, 0.80414, 1.27259", \
            "0.117716, 0.188754, 0.262659, 0.323778, 0.424374, 0.593177, 0.87452, 1.34302", \
            "0.175406, 0.273491, 0.38014, 0.4631, 0.56949, 0.73703, 1.01738, 1.48532", \
            "0.27602, 0.40721, 0.55755, 0.67793, 0.83182, 1.02817, 1.30675, 1.7727", \
            "0.45742, 0.63079, 0.83476, 1.00413, 1.22641, 1.51389, 1.87764, 2.35408" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.018266, 0.062177, 0.138414, 0.221016, 0.357616, 0.586313, 0.967507, 1.60283", \
            "0.020825, 0.062179, 0.138414, 0.221013, 0.357606, 0.586306, 0.9675, 1.60283", \
            "0.031392, 0.064472, 0.138418, 0.221016, 0.357613, 0.586304, 0.967505, 1.60283", \
            "0.045059, 0.0777, 0.14104, 0.221015, 0.357613, 0.5863, 0.967508, 1.60283", \
            "0.065105, 0.11202, 0.1641, 0.231398, 0.358334, 0.586311, 0.967503, 1.60283", \
            "0.094273, 0.164239, 0.232798, 0.286946, 0.39034, 0.59308, 0.9675, 1.60283", \
            "0.14053, 0.23858, 0.34311, 0.421, 0.51733, 0.67693, 0.99723, 1.6029", \
            "0.21967, 0.34935, 0.50002, 0.61906, 0.76658, 0.9485, 1.20064, 1.70257" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.0107161, 0.0111306, 0.0112446, 0.01121, 0.0111841, 0.011202, 0.011212, 0.0112187", \
            "0.010534, 0.0109263, 0.0111336, 0.0111963, 0.0112093, 0.0112464, 0.0112696, 0.0112835", \
            "0.0105985, 0.0108091, 0.0110248, 0.0111224, 0.0111829, 0.0112427, 0.0112804, 0.0112943", \
            "0.0109123, 0.0108579, 0.0109828, 0.0110759, 0.0111517, 0.0112223, 0.0112732, 0.0113063", \
            "0.0117726, 0.0113278, 0.0111856, 0.0111852, 0.0112164, 0.0112523, 0.0112911, 0.0113194", \
            "0.013783, 0.0127948, 0.0121702, 0.0118935, 0.0116951, 0.0115726, 0.0114998, 0.0114573", \
            "0.018141, 0.0164505, 0.0150493, 0.0142455, 0.0135141, 0.0129056, 0.0124428, 0.0121075", \
            "0.0272579, 0.0247056, 0.0222168, 0.0205498, 0.0188069, 0.0171304, 0.0156632, 0.0144663" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "-0.00366159, -0.00289472, -0.00243355, -0.00223164, -0.0021279, -0.00203832, -0.00198095, -0.00194561", \
            "-0.0038508, -0.00341851, -0.00295365, -0.00267549, -0.00243161, -0.00224369, -0.00211167, -0.00202499", \
            "-0.0037708, -0.00359049, -0.00327928, -0.0030251, -0.00274687, -0.00249072, -0.00228752, -0.00214258", \
            "-0.0034633, -0.00351186, -0.00340037, -0.00324714, -0.00302218, -0.00275862, -0.00250727, -0.00230289", \
            "-0.00266913, -0.0029956, -0.00315192, -0.0031745, -0.00311758, -0.00296781, -0.00275067, -0.00251974", \
            "-0.000823448, -0.00155052, -0.00206966, -0.00235377, -0.00258784, -0.00272684, -0.00273894, -0.00263594", \
            "0.00329764, 0.00186601, 0.000807786, 0.000140094, -0.000552562, -0.00121006, -0.0017467, -0.00209794", \
            "0.0121677, 0.00958167, 0.00756999, 0.00629863, 0.0048997, 0.0033958, 0.00189863, 0.000553149" \
          );
        }
      }
    }
  }
}
