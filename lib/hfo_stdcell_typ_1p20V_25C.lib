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
    cell_leakage_power : 434.168;
    leakage_power () {
      value : 524.084;
      when : "!A&!X";
    }
    leakage_power () {
      value : 344.253;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00501158;
      rise_capacitance : 0.0050114;
      fall_capacitance : 0.00501177;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4492;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073476, 0.191038, 0.318396, 0.529027, 0.881712, 1.46952, 2.4492");
          values ( \
            "0.056815, 0.097266, 0.152053, 0.21067, 0.307354, 0.469209, 0.73888, 1.18827", \
            "0.070812, 0.111143, 0.165972, 0.224661, 0.321437, 0.483308, 0.752983, 1.20238", \
            "0.091793, 0.131934, 0.186775, 0.245504, 0.342319, 0.504224, 0.773922, 1.22333", \
            "0.121492, 0.163177, 0.21776, 0.276433, 0.373257, 0.535171, 0.80488, 1.2543", \
            "0.164564, 0.211294, 0.265721, 0.324032, 0.420556, 0.582307, 0.85193, 1.30131", \
            "0.224285, 0.279703, 0.334718, 0.39259, 0.48875, 0.64998, 0.91917, 1.36829", \
            "0.30524, 0.37298, 0.43201, 0.48934, 0.58457, 0.74521, 1.01389, 1.46226", \
            "0.41464, 0.49717, 0.56786, 0.62706, 0.72155, 0.88121, 1.14892, 1.59661" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073476, 0.191038, 0.318396, 0.529027, 0.881712, 1.46952, 2.4492");
          values ( \
            "0.016558, 0.060781, 0.137944, 0.222579, 0.362803, 0.597658, 0.989129, 1.64163", \
            "0.016556, 0.060797, 0.137944, 0.222586, 0.362801, 0.59766, 0.989141, 1.64163", \
            "0.017045, 0.060877, 0.137949, 0.222579, 0.362805, 0.597672, 0.989141, 1.64164", \
            "0.021945, 0.061924, 0.138052, 0.222593, 0.36281, 0.597664, 0.989143, 1.64163", \
            "0.030728, 0.067012, 0.139603, 0.22316, 0.362924, 0.597667, 0.98914, 1.64164", \
            "0.044506, 0.078172, 0.144487, 0.225702, 0.364274, 0.59831, 0.98929, 1.64163", \
            "0.06551, 0.09999, 0.15657, 0.23234, 0.36781, 0.6006, 0.99065, 1.64224", \
            "0.09796, 0.13657, 0.18551, 0.25112, 0.37803, 0.60627, 0.99446, 1.64451" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073476, 0.191038, 0.318396, 0.529027, 0.881712, 1.46952, 2.4492");
          values ( \
            "0.06479, 0.1036, 0.14898, 0.19605, 0.27322, 0.4022, 0.61695, 0.9747", \
            "0.07808, 0.11681, 0.16224, 0.20936, 0.2866, 0.41559, 0.63033, 0.9881", \
            "0.09816, 0.13677, 0.18225, 0.22941, 0.3067, 0.43571, 0.65047, 1.0082", \
            "0.12758, 0.1674, 0.21287, 0.26001, 0.3373, 0.46632, 0.68108, 1.0389", \
            "0.16936, 0.21402, 0.26036, 0.3074, 0.38436, 0.51315, 0.7278, 1.0855", \
            "0.22469, 0.27708, 0.3255, 0.37268, 0.44955, 0.57805, 0.792, 1.1493", \
            "0.29481, 0.35792, 0.41155, 0.45951, 0.53596, 0.6638, 0.8775, 1.2342", \
            "0.3809, 0.4572, 0.5218, 0.5737, 0.6512, 0.7785, 0.9914, 1.3474" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073476, 0.191038, 0.318396, 0.529027, 0.881712, 1.46952, 2.4492");
          values ( \
            "0.01885, 0.05324, 0.10904, 0.17111, 0.27485, 0.44915, 0.73985, 1.2245", \
            "0.01886, 0.05326, 0.10904, 0.17111, 0.27486, 0.44916, 0.73986, 1.2245", \
            "0.01905, 0.05335, 0.10906, 0.17112, 0.27486, 0.44916, 0.73986, 1.2244", \
            "0.02339, 0.0546, 0.10936, 0.1712, 0.27486, 0.44916, 0.73983, 1.2244", \
            "0.03249, 0.06114, 0.11256, 0.17271, 0.27535, 0.44919, 0.7398, 1.2245", \
            "0.04685, 0.07377, 0.12034, 0.17782, 0.27833, 0.45071, 0.7404, 1.2244", \
            "0.06867, 0.09588, 0.13615, 0.18841, 0.2847, 0.4547, 0.743, 1.226", \
            "0.1018, 0.1317, 0.168, 0.2128, 0.3006, 0.464, 0.7489, 1.23" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073476, 0.191038, 0.318396, 0.529027, 0.881712, 1.46952, 2.4492");
          values ( \
            "0.0188971, 0.0208697, 0.0215135, 0.0217069, 0.0218036, 0.021869, 0.0219166, 0.0219439", \
            "0.0186565, 0.0203993, 0.0211126, 0.0213697, 0.0215624, 0.021665, 0.0217246, 0.0217519", \
            "0.0185657, 0.0199156, 0.0206878, 0.0210157, 0.0212503, 0.021401, 0.0214966, 0.0215599", \
            "0.0188807, 0.0196636, 0.0204105, 0.020784, 0.021075, 0.0212929, 0.0214365, 0.0215238", \
            "0.0200476, 0.0198782, 0.0204823, 0.0208666, 0.0212129, 0.0214967, 0.0217003, 0.0218236", \
            "0.0230497, 0.0211247, 0.021454, 0.0217615, 0.0221089, 0.0224324, 0.022684, 0.0228673", \
            "0.0294751, 0.024634, 0.024451, 0.0245905, 0.0248323, 0.0251318, 0.0254073, 0.0256387", \
            "0.0421962, 0.0329331, 0.0318381, 0.0316332, 0.0316362, 0.0317785, 0.0320061, 0.0322374" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073476, 0.191038, 0.318396, 0.529027, 0.881712, 1.46952, 2.4492");
          values ( \
            "0.0262485, 0.0282023, 0.0287853, 0.0289409, 0.029044, 0.0291134, 0.0291534, 0.0291774", \
            "0.0260082, 0.0277911, 0.0284432, 0.0286515, 0.0287773, 0.0288638, 0.0289145, 0.0289453", \
            "0.0259269, 0.0273632, 0.0281135, 0.0283883, 0.0285793, 0.0287057, 0.0287845, 0.028826", \
            "0.0263382, 0.0271401, 0.0279164, 0.0282628, 0.0285197, 0.0286961, 0.0288102, 0.0288806", \
            "0.0277627, 0.0273696, 0.0280488, 0.0284292, 0.0287456, 0.0289795, 0.029138, 0.0292414", \
            "0.0310715, 0.0286546, 0.0290644, 0.0294028, 0.0297382, 0.0300209, 0.03023, 0.0303728", \
            "0.0377801, 0.032215, 0.0320814, 0.0322659, 0.0325363, 0.0328174, 0.0330599, 0.0332411", \
            "0.0506728, 0.0406252, 0.0394507, 0.0392928, 0.0393512, 0.0395268, 0.0397401, 0.039934" \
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
