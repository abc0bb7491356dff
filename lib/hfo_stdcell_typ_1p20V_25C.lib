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
    area : 18.144;
    cell_footprint : "buf";
    cell_leakage_power : 463.983;
    leakage_power () {
      value : 546.05;
      when : "!A&!X";
    }
    leakage_power () {
      value : 381.916;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00699645;
      rise_capacitance : 0.00699611;
      fall_capacitance : 0.00699678;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4495;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.052254, 0.091414, 0.146138, 0.204738, 0.301428, 0.463294, 0.732989, 1.18243", \
            "0.066144, 0.105123, 0.159918, 0.218608, 0.315398, 0.477285, 0.746989, 1.19644", \
            "0.08668, 0.12544, 0.180247, 0.238981, 0.33581, 0.497733, 0.767465, 1.21693", \
            "0.113955, 0.154439, 0.208933, 0.267608, 0.36445, 0.526384, 0.79613, 1.2456", \
            "0.153041, 0.197853, 0.252179, 0.310599, 0.407138, 0.568917, 0.83858, 1.28801", \
            "0.206564, 0.259415, 0.313849, 0.37181, 0.46808, 0.62947, 0.89873, 1.34791", \
            "0.27866, 0.34334, 0.40084, 0.4581, 0.55352, 0.71435, 0.98324, 1.43181", \
            "0.37539, 0.45472, 0.5229, 0.5814, 0.67619, 0.83632, 1.10441, 1.55242" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.015027, 0.060014, 0.13764, 0.222361, 0.362623, 0.597527, 0.989057, 1.64164", \
            "0.015053, 0.060031, 0.137637, 0.222371, 0.362632, 0.597523, 0.989057, 1.64162", \
            "0.016086, 0.06012, 0.137647, 0.222364, 0.362622, 0.597522, 0.989062, 1.64163", \
            "0.021127, 0.061323, 0.137768, 0.22237, 0.362629, 0.597521, 0.989059, 1.64164", \
            "0.029633, 0.06577, 0.139296, 0.223047, 0.36285, 0.59753, 0.989059, 1.64163", \
            "0.042777, 0.075828, 0.14338, 0.225304, 0.364227, 0.59832, 0.98928, 1.64163", \
            "0.06293, 0.09612, 0.15389, 0.23095, 0.36735, 0.60053, 0.99069, 1.64234", \
            "0.09415, 0.13127, 0.18049, 0.24789, 0.37679, 0.60613, 0.99448, 1.64461" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.06006, 0.09709, 0.14197, 0.18893, 0.26605, 0.39501, 0.60976, 0.9675", \
            "0.07321, 0.11011, 0.15506, 0.20208, 0.27928, 0.40825, 0.62301, 0.9808", \
            "0.09298, 0.12976, 0.17477, 0.22184, 0.29909, 0.42809, 0.64285, 1.0007", \
            "0.1202, 0.15869, 0.20367, 0.25069, 0.32795, 0.45694, 0.67172, 1.0295", \
            "0.15813, 0.20102, 0.24687, 0.29394, 0.37083, 0.49958, 0.7142, 1.0719", \
            "0.20794, 0.25807, 0.30553, 0.35253, 0.42943, 0.55812, 0.7721, 1.1295", \
            "0.27105, 0.33146, 0.38351, 0.43098, 0.50738, 0.6354, 0.8493, 1.2063", \
            "0.3486, 0.4221, 0.4846, 0.5355, 0.6129, 0.7407, 0.954, 1.3103" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.01733, 0.0516, 0.10792, 0.1703, 0.27422, 0.4486, 0.73935, 1.224", \
            "0.01733, 0.05163, 0.10793, 0.1703, 0.27422, 0.4486, 0.73935, 1.224", \
            "0.01777, 0.05175, 0.10797, 0.17031, 0.27423, 0.4486, 0.73935, 1.224", \
            "0.02263, 0.05346, 0.10834, 0.1704, 0.27424, 0.4486, 0.73932, 1.224", \
            "0.03144, 0.05975, 0.11167, 0.1721, 0.2749, 0.44865, 0.7393, 1.224", \
            "0.04513, 0.07139, 0.11854, 0.1767, 0.27785, 0.45041, 0.7402, 1.224", \
            "0.06596, 0.09222, 0.13287, 0.18607, 0.28338, 0.4542, 0.7428, 1.2257", \
            "0.0977, 0.1267, 0.1631, 0.209, 0.2984, 0.4632, 0.7486, 1.2299" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.0203473, 0.0228403, 0.0235131, 0.0236955, 0.0237775, 0.0238374, 0.0238772, 0.0238877", \
            "0.0199524, 0.0221083, 0.0229095, 0.0231891, 0.0234127, 0.0235134, 0.0235652, 0.0235996", \
            "0.0197631, 0.0214794, 0.022367, 0.022721, 0.0229314, 0.0230933, 0.0231932, 0.0232516", \
            "0.0200415, 0.0211962, 0.0220801, 0.0225098, 0.0228425, 0.0230812, 0.0232411, 0.0233355", \
            "0.0212655, 0.0215284, 0.0222875, 0.0227388, 0.02314, 0.0234531, 0.0236849, 0.0238273", \
            "0.0245658, 0.0232332, 0.0237332, 0.0241268, 0.0245424, 0.0249167, 0.0252086, 0.025423", \
            "0.0319489, 0.0279185, 0.0279481, 0.0281917, 0.0285257, 0.0289, 0.0292399, 0.0295023", \
            "0.04714, 0.038908, 0.0381011, 0.038034, 0.0381591, 0.0384146, 0.0387185, 0.0390169" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.0307218, 0.0332311, 0.0338403, 0.0339875, 0.0340847, 0.0341492, 0.0341862, 0.034208", \
            "0.0303472, 0.03261, 0.033331, 0.0335518, 0.0336809, 0.033768, 0.0338203, 0.0338511", \
            "0.0302195, 0.0320714, 0.0329278, 0.0332418, 0.0334441, 0.0335814, 0.0336654, 0.0337092", \
            "0.0306335, 0.0318444, 0.0327535, 0.0331459, 0.0334307, 0.0336252, 0.0337502, 0.0338272", \
            "0.0321122, 0.0322187, 0.0330562, 0.0335016, 0.0338614, 0.0341267, 0.0343035, 0.0344169", \
            "0.0357463, 0.0339748, 0.0345758, 0.0349982, 0.035397, 0.0357239, 0.0359628, 0.0361246", \
            "0.0434378, 0.0387166, 0.038823, 0.0391194, 0.0394808, 0.0398306, 0.040121, 0.0403327", \
            "0.0588137, 0.0498055, 0.0489657, 0.0489616, 0.0491478, 0.0494258, 0.0497158, 0.0499627" \
          );
        }
      }
    }
  }
  cell (hfo_clkbuf_6) {
    area : 18.144;
    cell_footprint : "clkbuf";
    cell_leakage_power : 444.538;
    leakage_power () {
      value : 537.416;
      when : "!A&!X";
    }
    leakage_power () {
      value : 351.659;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00538821;
      rise_capacitance : 0.00538803;
      fall_capacitance : 0.00538838;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.7058;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.064724, 0.108237, 0.163268, 0.221904, 0.318592, 0.480435, 0.750066, 1.1994", \
            "0.078354, 0.121781, 0.176846, 0.235531, 0.332292, 0.494141, 0.763779, 1.21311", \
            "0.099295, 0.142568, 0.197648, 0.256376, 0.353177, 0.515054, 0.784708, 1.23405", \
            "0.131239, 0.175622, 0.230563, 0.289268, 0.386087, 0.547969, 0.81763, 1.26698", \
            "0.178728, 0.228905, 0.283901, 0.342205, 0.438753, 0.60049, 0.87007, 1.31938", \
            "0.246189, 0.305898, 0.362075, 0.42012, 0.51629, 0.67745, 0.9466, 1.39564", \
            "0.34143, 0.41415, 0.47522, 0.53298, 0.62827, 0.78889, 1.05756, 1.50576", \
            "0.47874, 0.56697, 0.64026, 0.70053, 0.79531, 0.95489, 1.22255, 1.6702" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.01854, 0.062241, 0.138619, 0.223083, 0.363321, 0.598271, 0.989922, 1.64273", \
            "0.018545, 0.062257, 0.138621, 0.223086, 0.363311, 0.598273, 0.989924, 1.64273", \
            "0.018683, 0.062324, 0.138629, 0.223094, 0.36332, 0.598275, 0.989935, 1.64274", \
            "0.02305, 0.063091, 0.138726, 0.223107, 0.363314, 0.598277, 0.989929, 1.64275", \
            "0.032328, 0.068783, 0.140427, 0.223692, 0.363378, 0.598268, 0.98993, 1.64274", \
            "0.046755, 0.081087, 0.14625, 0.226842, 0.364939, 0.59895, 0.99002, 1.64274", \
            "0.06854, 0.10391, 0.15975, 0.23444, 0.36903, 0.60149, 0.9916, 1.64341", \
            "0.10158, 0.14097, 0.18999, 0.25454, 0.38012, 0.60747, 0.99561, 1.64591" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.06149, 0.10691, 0.16399, 0.22445, 0.32401, 0.4906, 0.7681, 1.2305", \
            "0.07477, 0.12009, 0.17723, 0.23775, 0.33738, 0.50398, 0.78149, 1.2439", \
            "0.09462, 0.13978, 0.19699, 0.25756, 0.35724, 0.52387, 0.80139, 1.2638", \
            "0.12235, 0.16901, 0.22615, 0.2867, 0.38641, 0.55304, 0.83057, 1.293", \
            "0.16073, 0.21212, 0.26979, 0.33012, 0.42954, 0.59601, 0.8734, 1.3358", \
            "0.20982, 0.26909, 0.32776, 0.38803, 0.48739, 0.65345, 0.9304, 1.3925", \
            "0.26778, 0.33883, 0.4012, 0.46132, 0.55994, 0.7256, 1.0024, 1.4637", \
            "0.3289, 0.4151, 0.4877, 0.5499, 0.6485, 0.8135, 1.0893, 1.5503" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.01732, 0.06142, 0.13462, 0.21539, 0.3496, 0.57451, 0.94946, 1.5744", \
            "0.01732, 0.06144, 0.13462, 0.2154, 0.3496, 0.57452, 0.94946, 1.5744", \
            "0.01765, 0.06152, 0.13463, 0.21541, 0.3496, 0.57452, 0.94942, 1.5744", \
            "0.02219, 0.06268, 0.13482, 0.21544, 0.3496, 0.57452, 0.94944, 1.5744", \
            "0.03071, 0.06811, 0.13714, 0.21645, 0.34984, 0.57452, 0.9495, 1.5745", \
            "0.0443, 0.07881, 0.14281, 0.22004, 0.35201, 0.57565, 0.9498, 1.5744", \
            "0.06532, 0.0992, 0.15501, 0.22741, 0.35641, 0.5789, 0.9518, 1.5755", \
            "0.0977, 0.1346, 0.1829, 0.2466, 0.368, 0.5856, 0.9565, 1.5786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.0186178, 0.0204214, 0.0210121, 0.0211842, 0.0212633, 0.0213275, 0.0213621, 0.0213798", \
            "0.0183101, 0.0199449, 0.0205896, 0.0208002, 0.0209441, 0.0210155, 0.0210621, 0.0210918", \
            "0.018187, 0.0194757, 0.0201852, 0.0204725, 0.0206896, 0.0208115, 0.0208821, 0.0209237", \
            "0.0185664, 0.0192176, 0.0199199, 0.020248, 0.0204807, 0.0206554, 0.020762, 0.0208396", \
            "0.0199337, 0.0194418, 0.0200229, 0.0203703, 0.0206714, 0.0209072, 0.0210618, 0.0211755", \
            "0.0232079, 0.0206943, 0.0210078, 0.0212999, 0.0216034, 0.0218789, 0.0220815, 0.0222311", \
            "0.0298429, 0.0241676, 0.0239723, 0.0241037, 0.024322, 0.0245782, 0.0248168, 0.0250025", \
            "0.0426085, 0.0323527, 0.0312274, 0.0310287, 0.0310346, 0.0311649, 0.0313555, 0.0315531" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.0261909, 0.0284607, 0.0290297, 0.0291701, 0.0292627, 0.0293259, 0.0293614, 0.0293827", \
            "0.0259278, 0.0279994, 0.0286563, 0.0288573, 0.0289745, 0.0290552, 0.0291019, 0.0291293", \
            "0.0258214, 0.0274969, 0.0282743, 0.0285551, 0.0287371, 0.0288604, 0.0289352, 0.0289745", \
            "0.0261591, 0.0272014, 0.0280224, 0.028378, 0.0286388, 0.0288147, 0.0289269, 0.0289966", \
            "0.0274071, 0.0273401, 0.0280846, 0.0284874, 0.0288131, 0.0290526, 0.0292136, 0.0293173", \
            "0.0305089, 0.0285117, 0.0290113, 0.0293854, 0.0297478, 0.030044, 0.0302602, 0.0304087", \
            "0.0370272, 0.0319276, 0.0319336, 0.0321715, 0.0324808, 0.0327924, 0.0330526, 0.0332453", \
            "0.0497797, 0.0400903, 0.0391827, 0.0391079, 0.0392242, 0.0394454, 0.0396915, 0.0399082" \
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
