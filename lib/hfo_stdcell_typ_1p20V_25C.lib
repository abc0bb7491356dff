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
    cell_leakage_power : 463.982;
    leakage_power () {
      value : 546.049;
      when : "!A&!X";
    }
    leakage_power () {
      value : 381.916;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00640569;
      rise_capacitance : 0.00640533;
      fall_capacitance : 0.00640606;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4514;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.048369, 0.087021, 0.141633, 0.200237, 0.296974, 0.458952, 0.728847, 1.17863", \
            "0.062325, 0.100811, 0.155499, 0.214187, 0.311023, 0.473018, 0.742921, 1.19271", \
            "0.082559, 0.120957, 0.175646, 0.234372, 0.331237, 0.493261, 0.763187, 1.21299", \
            "0.108552, 0.148986, 0.203381, 0.262034, 0.358901, 0.520927, 0.79086, 1.24067", \
            "0.145609, 0.190586, 0.244823, 0.30327, 0.399856, 0.561729, 0.83158, 1.28134", \
            "0.196237, 0.249404, 0.303766, 0.361787, 0.45816, 0.6197, 0.88919, 1.33873", \
            "0.2642, 0.32955, 0.38691, 0.44434, 0.53998, 0.70104, 0.97021, 1.41924", \
            "0.35515, 0.43582, 0.50373, 0.56241, 0.65772, 0.81838, 1.08693, 1.53546" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.01355, 0.058755, 0.136558, 0.221368, 0.361758, 0.596852, 0.988687, 1.64177", \
            "0.013568, 0.05877, 0.13656, 0.22138, 0.361764, 0.596845, 0.988684, 1.64177", \
            "0.014986, 0.05887, 0.136561, 0.221384, 0.361756, 0.59685, 0.988686, 1.64177", \
            "0.019803, 0.060122, 0.136716, 0.221387, 0.361766, 0.596845, 0.988696, 1.64178", \
            "0.027738, 0.064318, 0.138095, 0.222041, 0.361985, 0.596853, 0.988685, 1.64178", \
            "0.039768, 0.073571, 0.141747, 0.22399, 0.363216, 0.597575, 0.98891, 1.64178", \
            "0.0582, 0.09255, 0.15132, 0.22908, 0.36599, 0.59953, 0.99014, 1.64241", \
            "0.08685, 0.12576, 0.17612, 0.2448, 0.37487, 0.60493, 0.99371, 1.64446" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.05542, 0.09173, 0.13631, 0.1832, 0.26033, 0.38935, 0.60424, 0.9623", \
            "0.06865, 0.10487, 0.1495, 0.19645, 0.27366, 0.40269, 0.61759, 0.9757", \
            "0.08826, 0.12442, 0.16912, 0.21611, 0.29335, 0.4224, 0.63731, 0.9954", \
            "0.11412, 0.15244, 0.19712, 0.24406, 0.32129, 0.45033, 0.66523, 1.0233", \
            "0.14989, 0.1928, 0.23833, 0.28534, 0.36223, 0.49105, 0.7058, 1.0638", \
            "0.19661, 0.247, 0.29414, 0.34105, 0.41795, 0.54673, 0.7609, 1.1186", \
            "0.25546, 0.31653, 0.36826, 0.41565, 0.49212, 0.6203, 0.8344, 1.1917", \
            "0.3272, 0.4019, 0.4641, 0.515, 0.5926, 0.7208, 0.9345, 1.2913" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.01545, 0.04976, 0.10625, 0.16876, 0.27283, 0.44736, 0.73835, 1.2234", \
            "0.01546, 0.04978, 0.10624, 0.16877, 0.27284, 0.44738, 0.73837, 1.2234", \
            "0.01623, 0.04993, 0.10628, 0.16878, 0.27283, 0.44737, 0.73836, 1.2234", \
            "0.02104, 0.0518, 0.10673, 0.16887, 0.27285, 0.44738, 0.73838, 1.2234", \
            "0.02916, 0.05765, 0.10984, 0.17048, 0.27349, 0.44744, 0.7384, 1.2234", \
            "0.04171, 0.06853, 0.11601, 0.17453, 0.27609, 0.44902, 0.7391, 1.2234", \
            "0.0607, 0.08807, 0.1293, 0.18305, 0.281, 0.4523, 0.7415, 1.225", \
            "0.0898, 0.1205, 0.1576, 0.2045, 0.2952, 0.461, 0.747, 1.2287" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.018303, 0.0204866, 0.0210392, 0.0211894, 0.0212563, 0.0213044, 0.0213356, 0.0213557", \
            "0.0179545, 0.019829, 0.0205099, 0.0207562, 0.0209623, 0.0210524, 0.0210956, 0.0211276", \
            "0.017843, 0.0193154, 0.0200731, 0.0203638, 0.0205278, 0.0206684, 0.0207596, 0.0208036", \
            "0.0181816, 0.0191341, 0.0198906, 0.0202557, 0.0205433, 0.0207403, 0.0208795, 0.0209595", \
            "0.0194591, 0.0195635, 0.0202072, 0.0205915, 0.0209308, 0.0211961, 0.0213953, 0.0215113", \
            "0.0227333, 0.0213584, 0.0217645, 0.0220924, 0.022446, 0.0227558, 0.023015, 0.023191", \
            "0.0300116, 0.0261265, 0.0260982, 0.0262905, 0.0265637, 0.0268711, 0.0271543, 0.0273783", \
            "0.0449866, 0.0371759, 0.0363724, 0.0362731, 0.0363507, 0.0365417, 0.0367889, 0.0370369" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.0278959, 0.0300971, 0.0306005, 0.0307157, 0.0307977, 0.0308521, 0.0308822, 0.0309007", \
            "0.0275704, 0.0295511, 0.0301603, 0.0303452, 0.0304541, 0.03053, 0.0305747, 0.0306018", \
            "0.0275143, 0.0291141, 0.0298474, 0.0301121, 0.030286, 0.0304038, 0.0304764, 0.0305127", \
            "0.0279733, 0.0289819, 0.0297608, 0.030095, 0.0303401, 0.0305061, 0.0306122, 0.0306777", \
            "0.0294551, 0.0294483, 0.0301607, 0.030538, 0.0308442, 0.0310667, 0.0312157, 0.0313117", \
            "0.0330483, 0.0312895, 0.0317866, 0.0321402, 0.0324751, 0.0327515, 0.0329512, 0.0330877", \
            "0.0405945, 0.0361006, 0.0361475, 0.0363865, 0.0366838, 0.0369736, 0.0372155, 0.0373918", \
            "0.0557277, 0.0472201, 0.0464065, 0.0463661, 0.0465006, 0.0467192, 0.0469534, 0.0471549" \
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
      capacitance : 0.00465915;
      rise_capacitance : 0.00465883;
      fall_capacitance : 0.00465947;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.7064;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.06182, 0.10487, 0.159829, 0.218461, 0.315169, 0.477035, 0.746732, 1.19616", \
            "0.075616, 0.118583, 0.173576, 0.232266, 0.329039, 0.490927, 0.76062, 1.21005", \
            "0.096632, 0.139448, 0.194459, 0.253188, 0.350004, 0.511908, 0.78162, 1.23106", \
            "0.128101, 0.17219, 0.227038, 0.28573, 0.382545, 0.544459, 0.81418, 1.26362", \
            "0.174668, 0.224505, 0.279317, 0.337599, 0.434137, 0.595892, 0.86552, 1.31492", \
            "0.240842, 0.300108, 0.356027, 0.41396, 0.51007, 0.67123, 0.94042, 1.38955", \
            "0.33439, 0.40654, 0.46717, 0.52479, 0.62004, 0.78061, 1.04922, 1.49753", \
            "0.4695, 0.55711, 0.62979, 0.68983, 0.78455, 0.94415, 1.21181, 1.65945" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.018045, 0.061822, 0.138367, 0.222884, 0.363168, 0.598172, 0.989909, 1.64288", \
            "0.018052, 0.061841, 0.138365, 0.222896, 0.363175, 0.598186, 0.989935, 1.64287", \
            "0.018257, 0.061909, 0.138372, 0.222903, 0.363169, 0.598184, 0.989936, 1.64288", \
            "0.022873, 0.062766, 0.138475, 0.222916, 0.363176, 0.598184, 0.989938, 1.64289", \
            "0.032064, 0.068353, 0.140102, 0.223456, 0.363238, 0.598181, 0.989932, 1.64289", \
            "0.04639, 0.080455, 0.145748, 0.226373, 0.364631, 0.59878, 0.99003, 1.64289", \
            "0.06797, 0.10299, 0.15888, 0.2338, 0.36858, 0.60116, 0.99141, 1.64345", \
            "0.10063, 0.13975, 0.18868, 0.25354, 0.37952, 0.60711, 0.99533, 1.64576" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.0589, 0.10387, 0.16085, 0.2213, 0.32087, 0.48749, 0.76504, 1.2275", \
            "0.07229, 0.11716, 0.1742, 0.23471, 0.33435, 0.50099, 0.77855, 1.241", \
            "0.09209, 0.13682, 0.19393, 0.25449, 0.35418, 0.52084, 0.79841, 1.2609", \
            "0.11926, 0.16556, 0.22257, 0.2831, 0.3828, 0.54947, 0.82705, 1.2896", \
            "0.15675, 0.2077, 0.26511, 0.3254, 0.4248, 0.59129, 0.8688, 1.3312", \
            "0.20455, 0.26333, 0.3217, 0.38184, 0.48109, 0.64712, 0.9241, 1.3863", \
            "0.26082, 0.33129, 0.39325, 0.45322, 0.55176, 0.7173, 0.994, 1.4554", \
            "0.3197, 0.4053, 0.4773, 0.5393, 0.6378, 0.8028, 1.0786, 1.5395" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.01687, 0.06096, 0.1343, 0.21513, 0.34939, 0.57437, 0.94938, 1.5745", \
            "0.01688, 0.06099, 0.13431, 0.21515, 0.34938, 0.57437, 0.9494, 1.5745", \
            "0.0173, 0.06108, 0.13432, 0.21515, 0.3494, 0.57437, 0.94936, 1.5745", \
            "0.02196, 0.06229, 0.13451, 0.21518, 0.34939, 0.57437, 0.94942, 1.5745", \
            "0.03047, 0.06759, 0.13669, 0.2161, 0.34963, 0.57438, 0.9494, 1.5745", \
            "0.04392, 0.07816, 0.1422, 0.21946, 0.35155, 0.57536, 0.9497, 1.5745", \
            "0.0647, 0.09834, 0.15417, 0.22671, 0.35585, 0.5783, 0.9515, 1.5754", \
            "0.0968, 0.1334, 0.1816, 0.2456, 0.3674, 0.5851, 0.9561, 1.5783" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.0182926, 0.0200547, 0.0206144, 0.0207791, 0.0208567, 0.0209205, 0.0209517, 0.0209718", \
            "0.0180553, 0.0196466, 0.0202628, 0.0204706, 0.0206179, 0.0206925, 0.0207477, 0.0207678", \
            "0.0179943, 0.019241, 0.0199231, 0.0202006, 0.0204103, 0.0205364, 0.0206037, 0.0206477", \
            "0.0184255, 0.0190393, 0.0197154, 0.0200325, 0.0202578, 0.0204283, 0.0205316, 0.0206116", \
            "0.0198231, 0.0193079, 0.0198677, 0.0202027, 0.020494, 0.0207162, 0.0208794, 0.0209835", \
            "0.0231013, 0.0205892, 0.0208921, 0.0211744, 0.0214693, 0.0217358, 0.0219351, 0.0220751", \
            "0.02973, 0.0240865, 0.0238903, 0.0240189, 0.0242322, 0.0244832, 0.0247184, 0.0248945", \
            "0.0424769, 0.0322896, 0.0311825, 0.0309884, 0.0309941, 0.0311178, 0.0313051, 0.0314931" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.0248389, 0.0270489, 0.0275945, 0.02773, 0.0278266, 0.0278882, 0.0279236, 0.0279458", \
            "0.0246361, 0.0266493, 0.0272822, 0.0274808, 0.0275992, 0.0276809, 0.0277292, 0.0277577", \
            "0.0245798, 0.0262108, 0.0269613, 0.0272358, 0.0274157, 0.027538, 0.0276135, 0.0276538", \
            "0.0249611, 0.0259686, 0.0267636, 0.027108, 0.0273621, 0.0275342, 0.0276453, 0.0277139", \
            "0.026247, 0.0261499, 0.0268756, 0.0272642, 0.0275795, 0.0278118, 0.0279695, 0.0280704", \
            "0.0293564, 0.0273563, 0.0278427, 0.0282059, 0.028557, 0.0288438, 0.0290532, 0.0291971", \
            "0.0358653, 0.0307981, 0.0308027, 0.0310352, 0.0313362, 0.0316372, 0.0318896, 0.0320759", \
            "0.0486014, 0.0389762, 0.0380856, 0.0380137, 0.0381274, 0.038342, 0.0385802, 0.0387897" \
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
