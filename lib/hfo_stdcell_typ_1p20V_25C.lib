/* written by hfo liberty typ_1p20V_25C */
/* internal energy per edge: the VDD energy of the edge's window less leakage, and less C_load VDD^2 on the output's rise; the kit splits its energy between the edges otherwise, so compare per toggle */
/* input edges: the output edges of an extracted sg13g2_inv_1 at typ_1p20V_25C driving the input of one sg13g2_inv_1 and 37 fF (char/driver_waveform.toml), its rise on rising inputs and its fall on falling inputs, each scaled to the slew index */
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
      capacitance : 0.009378;
      rise_capacitance : 0.00937783;
      fall_capacitance : 0.00937817;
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
            "0.01781, 0.04417, 0.08415, 0.1272, 0.19828, 0.31722, 0.5154, 0.8457", \
            "0.02616, 0.06001, 0.10154, 0.14475, 0.21592, 0.33492, 0.53314, 0.8635", \
            "0.03344, 0.07897, 0.12578, 0.17053, 0.24215, 0.36123, 0.55951, 0.8898", \
            "0.0412, 0.1025, 0.16019, 0.20993, 0.28469, 0.40491, 0.6033, 0.9336", \
            "0.05096, 0.13505, 0.21362, 0.27587, 0.3616, 0.48936, 0.691, 1.0217", \
            "0.06215, 0.17694, 0.28779, 0.37397, 0.48551, 0.63731, 0.8567, 1.1964", \
            "0.07318, 0.22882, 0.38267, 0.5053, 0.663, 0.8668, 1.1373, 1.5182", \
            "0.08, 0.2895, 0.5005, 0.6709, 0.8943, 1.1859, 1.5588, 2.0453" \
          );
        }
        rise_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.01043, 0.04294, 0.10013, 0.16247, 0.26557, 0.43821, 0.72592, 1.2055", \
            "0.0175, 0.04794, 0.10185, 0.16301, 0.26563, 0.43821, 0.72592, 1.2055", \
            "0.0256, 0.05908, 0.10931, 0.16734, 0.26738, 0.43851, 0.72592, 1.2055", \
            "0.0359, 0.07785, 0.12713, 0.18146, 0.27614, 0.44235, 0.72677, 1.2055", \
            "0.05226, 0.1098, 0.16579, 0.21868, 0.30709, 0.46299, 0.7367, 1.2083", \
            "0.07858, 0.15859, 0.23397, 0.29488, 0.38387, 0.53021, 0.785, 1.2341", \
            "0.12236, 0.23262, 0.33939, 0.4228, 0.5313, 0.6854, 0.9284, 1.3452", \
            "0.1994, 0.3491, 0.4976, 0.6161, 0.7694, 0.9677, 1.2376, 1.6452" \
          );
        }
        cell_fall (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.017149, 0.039452, 0.071333, 0.105574, 0.162135, 0.256793, 0.414532, 0.677415", \
            "0.025751, 0.056328, 0.091254, 0.126134, 0.182792, 0.277472, 0.435225, 0.698117", \
            "0.033709, 0.07544, 0.116985, 0.154754, 0.213116, 0.308219, 0.465976, 0.728869", \
            "0.042656, 0.0994, 0.151925, 0.195953, 0.259705, 0.358269, 0.51713, 0.779998", \
            "0.054908, 0.133717, 0.205734, 0.262436, 0.339223, 0.449558, 0.616494, 0.882711", \
            "0.071079, 0.179721, 0.282922, 0.36194, 0.463736, 0.600886, 0.792876, 1.07791", \
            "0.0921, 0.24078, 0.3857, 0.50011, 0.64508, 0.83159, 1.07744, 1.41482", \
            "0.11897, 0.32097, 0.52145, 0.68204, 0.89133, 1.1609, 1.50232, 1.94559" \
          );
        }
        fall_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.008751, 0.032666, 0.074543, 0.120681, 0.197252, 0.325469, 0.539159, 0.895309", \
            "0.015245, 0.039358, 0.078461, 0.122642, 0.197868, 0.325509, 0.539155, 0.895311", \
            "0.023067, 0.050754, 0.088813, 0.130718, 0.202651, 0.327432, 0.539472, 0.895311", \
            "0.033036, 0.068582, 0.108144, 0.149016, 0.217578, 0.336926, 0.54361, 0.896183", \
            "0.049059, 0.09917, 0.145609, 0.188089, 0.255698, 0.369319, 0.565749, 0.906714", \
            "0.075211, 0.146769, 0.210703, 0.26124, 0.333642, 0.447349, 0.63543, 0.95809", \
            "0.11893, 0.21938, 0.31316, 0.38384, 0.47463, 0.60119, 0.79318, 1.10553", \
            "0.19537, 0.33451, 0.46789, 0.57232, 0.70374, 0.87014, 1.0933, 1.4211" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.0107878, 0.01175, 0.0120492, 0.0121473, 0.0122108, 0.0122526, 0.0122775, 0.0122985", \
            "0.0106785, 0.0113055, 0.011736, 0.0119205, 0.012056, 0.0121494, 0.0122115, 0.0122505", \
            "0.010916, 0.0111167, 0.011481, 0.0117021, 0.0118867, 0.0120329, 0.0121334, 0.0122025", \
            "0.0115364, 0.0112343, 0.0113712, 0.0115376, 0.0117247, 0.0119021, 0.0120386, 0.0121304", \
            "0.0130691, 0.0120062, 0.0116972, 0.0116551, 0.0117078, 0.0118216, 0.0119533, 0.0120704", \
            "0.0165438, 0.0143136, 0.0132196, 0.0127326, 0.0123821, 0.0121851, 0.0121199, 0.0121302", \
            "0.0240108, 0.0200761, 0.0176324, 0.0163118, 0.0151117, 0.0141119, 0.013376, 0.0128979", \
            "0.0395493, 0.0333982, 0.0287336, 0.0259172, 0.0231042, 0.0204293, 0.0180829, 0.0161972" \
          );
        }
        fall_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "-0.00227508, -0.00126859, -0.00103932, -0.000970456, -0.000926109, -0.000898217, -0.000880951, -0.00087007", \
            "-0.00248763, -0.0016704, -0.0012729, -0.00112736, -0.0010274, -0.000960839, -0.000918665, -0.000892265", \
            "-0.00230995, -0.00191146, -0.00149189, -0.00129336, -0.00114327, -0.00103637, -0.000965904, -0.000920776", \
            "-0.00173004, -0.00188566, -0.00162619, -0.00143395, -0.00125843, -0.0011195, -0.00102108, -0.000955539", \
            "-0.000230379, -0.00122094, -0.0014014, -0.00136526, -0.00126788, -0.00115375, -0.00105468, -0.000980638", \
            "0.00322857, 0.000974805, -0.000034758, -0.000432356, -0.000683406, -0.000808399, -0.000853394, -0.000862331", \
            "0.0107012, 0.00665377, 0.00418509, 0.00291927, 0.00182639, 0.000960474, 0.000339332, -0.0000797821", \
            "0.0262891, 0.0199411, 0.0151075, 0.0122339, 0.00945311, 0.0069097, 0.00475544, 0.00305714" \
          );
        }
      }
    }
  }
  cell (hfo_buf_6) {
    area : 18.144;
    cell_footprint : "BU";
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
      capacitance : 0.00640623;
      rise_capacitance : 0.00640614;
      fall_capacitance : 0.00640633;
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
            "0.052124, 0.081442, 0.121924, 0.165116, 0.236296, 0.355277, 0.553485, 0.883767", \
            "0.069249, 0.098855, 0.139341, 0.182551, 0.253741, 0.372745, 0.570963, 0.90125", \
            "0.088976, 0.119568, 0.160007, 0.203217, 0.274394, 0.393391, 0.591603, 0.921891", \
            "0.113768, 0.146463, 0.186864, 0.229972, 0.301093, 0.420046, 0.618215, 0.948468", \
            "0.149401, 0.186535, 0.227068, 0.26995, 0.340899, 0.459719, 0.65777, 0.987911", \
            "0.197422, 0.241895, 0.283972, 0.326474, 0.396975, 0.515496, 0.713296, 1.04322", \
            "0.26213, 0.31596, 0.36307, 0.4058, 0.47576, 0.59371, 0.79106, 1.1206", \
            "0.34959, 0.41433, 0.47218, 0.51845, 0.58879, 0.70661, 0.90387, 1.23305" \
          );
        }
        rise_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.013667, 0.04611, 0.102825, 0.165022, 0.268072, 0.440677, 0.728387, 1.20793", \
            "0.014996, 0.046509, 0.102914, 0.16505, 0.268082, 0.440668, 0.728385, 1.20793", \
            "0.017682, 0.04759, 0.103281, 0.165234, 0.268152, 0.440701, 0.728384, 1.20792", \
            "0.022032, 0.049908, 0.104148, 0.16571, 0.268434, 0.440834, 0.728431, 1.20793", \
            "0.02997, 0.055415, 0.10639, 0.166905, 0.269158, 0.441317, 0.728694, 1.20803", \
            "0.041665, 0.066959, 0.112146, 0.169947, 0.270796, 0.442401, 0.729446, 1.20848", \
            "0.059, 0.08621, 0.12522, 0.17779, 0.27502, 0.4449, 0.73116, 1.20962", \
            "0.08612, 0.11677, 0.1532, 0.19819, 0.28746, 0.45242, 0.73629, 1.2129" \
          );
        }
        cell_fall (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.05788, 0.08619, 0.11986, 0.1546, 0.21145, 0.30628, 0.46412, 0.7271", \
            "0.07376, 0.10222, 0.13598, 0.17073, 0.2276, 0.32244, 0.48028, 0.7433", \
            "0.09315, 0.12248, 0.15644, 0.19123, 0.24808, 0.34291, 0.50075, 0.7636", \
            "0.11759, 0.14888, 0.18325, 0.21811, 0.27495, 0.36973, 0.52752, 0.7904", \
            "0.15179, 0.18708, 0.22248, 0.25742, 0.31422, 0.40891, 0.5666, 0.8293", \
            "0.19639, 0.23791, 0.27575, 0.31103, 0.36766, 0.46212, 0.6195, 0.8821", \
            "0.25323, 0.30297, 0.34607, 0.3828, 0.4395, 0.5336, 0.6906, 0.9528", \
            "0.3233, 0.3831, 0.436, 0.4773, 0.5364, 0.631, 0.7881, 1.05" \
          );
        }
        fall_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01546, 0.04063, 0.08162, 0.12716, 0.20335, 0.33141, 0.54505, 0.9011", \
            "0.01622, 0.04097, 0.08173, 0.1272, 0.20336, 0.33142, 0.54505, 0.9011", \
            "0.01844, 0.04223, 0.08231, 0.1275, 0.20347, 0.33145, 0.54506, 0.9012", \
            "0.0228, 0.04509, 0.08389, 0.12845, 0.20396, 0.33166, 0.54516, 0.9012", \
            "0.03074, 0.0515, 0.08768, 0.13089, 0.20541, 0.33251, 0.5456, 0.9014", \
            "0.04264, 0.06304, 0.09553, 0.13609, 0.20858, 0.3345, 0.547, 0.9022", \
            "0.06058, 0.08211, 0.11087, 0.1471, 0.2155, 0.3385, 0.5496, 0.9042", \
            "0.0883, 0.1124, 0.1402, 0.1716, 0.2329, 0.3498, 0.5568, 0.9089" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0183229, 0.0201397, 0.0208649, 0.0211143, 0.0212484, 0.0213354, 0.0213812, 0.0214156", \
            "0.0180011, 0.019459, 0.0202625, 0.0205731, 0.0207731, 0.0209105, 0.0209972, 0.0210436", \
            "0.0179456, 0.0190169, 0.01981, 0.0201938, 0.0204694, 0.0206681, 0.0207931, 0.0208755", \
            "0.0182896, 0.0188745, 0.0195987, 0.0200016, 0.0203541, 0.0206151, 0.020793, 0.0209114", \
            "0.0195697, 0.0193432, 0.0198912, 0.0202738, 0.020649, 0.0209665, 0.0212007, 0.0213671", \
            "0.0227495, 0.0211291, 0.0213882, 0.0216856, 0.0220297, 0.0223723, 0.0226642, 0.0228786", \
            "0.0296167, 0.0257574, 0.025562, 0.0256818, 0.0259226, 0.026222, 0.0265271, 0.0267895", \
            "0.0437443, 0.0364813, 0.0354442, 0.0352424, 0.035242, 0.0353951, 0.0356329, 0.0358833" \
          );
        }
        fall_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0279084, 0.0298236, 0.0304693, 0.0306661, 0.0307816, 0.0308614, 0.0309083, 0.0309367", \
            "0.0275926, 0.0291949, 0.0299475, 0.0302159, 0.0303958, 0.0305103, 0.0305758, 0.0306195", \
            "0.027601, 0.0287925, 0.0295992, 0.0299372, 0.030178, 0.0303411, 0.0304429, 0.0305049", \
            "0.0280664, 0.0286865, 0.029471, 0.0298574, 0.0301613, 0.030378, 0.0305187, 0.0306062", \
            "0.029531, 0.0291777, 0.0298265, 0.030223, 0.0305725, 0.0308444, 0.0310341, 0.031158", \
            "0.0329155, 0.0309975, 0.0313602, 0.0317001, 0.0320523, 0.0323665, 0.0326094, 0.0327782", \
            "0.0400192, 0.0356837, 0.0355334, 0.0357121, 0.0359913, 0.0362946, 0.0365662, 0.036777", \
            "0.054289, 0.0464922, 0.0453625, 0.0452072, 0.0452706, 0.0454648, 0.0457036, 0.0459292" \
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
      capacitance : 0.00465947;
      rise_capacitance : 0.00465968;
      fall_capacitance : 0.00465926;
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
            "0.065677, 0.096566, 0.134015, 0.173272, 0.237788, 0.345529, 0.52495, 0.823892", \
            "0.084188, 0.115359, 0.15282, 0.192065, 0.256576, 0.364326, 0.543755, 0.8427", \
            "0.10689, 0.139236, 0.176749, 0.21598, 0.280454, 0.388177, 0.567587, 0.866521", \
            "0.1367, 0.171485, 0.209258, 0.248394, 0.312778, 0.420415, 0.599754, 0.898638", \
            "0.181656, 0.221134, 0.25987, 0.298869, 0.363015, 0.470451, 0.649604, 0.948331", \
            "0.24521, 0.292374, 0.334234, 0.373282, 0.436935, 0.543916, 0.722686, 1.02107", \
            "0.33429, 0.39048, 0.43945, 0.48011, 0.54346, 0.64961, 0.82767, 1.12546", \
            "0.46325, 0.52941, 0.58992, 0.63628, 0.70163, 0.8074, 0.98485, 1.28196" \
          );
        }
        rise_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.018076, 0.046538, 0.096318, 0.152077, 0.245175, 0.401406, 0.661935, 1.09618", \
            "0.019172, 0.046994, 0.096445, 0.152129, 0.245181, 0.401408, 0.661936, 1.09618", \
            "0.021868, 0.048495, 0.097017, 0.15238, 0.245274, 0.401432, 0.661926, 1.09619", \
            "0.026674, 0.051793, 0.098488, 0.153141, 0.245631, 0.401598, 0.661987, 1.09619", \
            "0.035468, 0.059098, 0.102296, 0.155238, 0.246708, 0.402189, 0.662307, 1.09632", \
            "0.050022, 0.073696, 0.111349, 0.160603, 0.249522, 0.403727, 0.663296, 1.09689", \
            "0.07073, 0.09664, 0.13039, 0.17358, 0.25676, 0.40748, 0.66559, 1.09843", \
            "0.10175, 0.13049, 0.16457, 0.20139, 0.2751, 0.41786, 0.67167, 1.10241" \
          );
        }
        cell_fall (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.06136, 0.09357, 0.13264, 0.1732, 0.23967, 0.35061, 0.53528, 0.8429", \
            "0.07765, 0.10993, 0.14906, 0.18965, 0.25614, 0.36709, 0.55177, 0.8595", \
            "0.09774, 0.13074, 0.17, 0.2106, 0.27709, 0.38803, 0.57271, 0.8803", \
            "0.12332, 0.15812, 0.19767, 0.23827, 0.30472, 0.41561, 0.60025, 0.9078", \
            "0.15917, 0.19788, 0.23822, 0.27882, 0.34516, 0.45591, 0.6404, 0.9479", \
            "0.20482, 0.2499, 0.29237, 0.33309, 0.39916, 0.50961, 0.6938, 1.0009", \
            "0.25927, 0.31286, 0.36037, 0.4021, 0.4679, 0.5778, 0.7615, 1.0682", \
            "0.3176, 0.3813, 0.4389, 0.4847, 0.5519, 0.6616, 0.8448, 1.1509" \
          );
        }
        fall_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01688, 0.04607, 0.09409, 0.14741, 0.23646, 0.386, 0.6354, 1.0512", \
            "0.01754, 0.04633, 0.09417, 0.14744, 0.23646, 0.386, 0.63539, 1.0511", \
            "0.01966, 0.04743, 0.09462, 0.14765, 0.23652, 0.38602, 0.6354, 1.0511", \
            "0.02393, 0.05006, 0.09596, 0.14838, 0.23687, 0.38615, 0.63546, 1.0511", \
            "0.03212, 0.0563, 0.09942, 0.15053, 0.23807, 0.3868, 0.6358, 1.0512", \
            "0.04494, 0.06827, 0.10703, 0.15543, 0.24096, 0.38858, 0.6369, 1.0518", \
            "0.06452, 0.08857, 0.12242, 0.1659, 0.2473, 0.3923, 0.6394, 1.0536", \
            "0.0949, 0.1213, 0.1529, 0.1901, 0.2636, 0.4023, 0.6456, 1.0577" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0183218, 0.0196846, 0.0203981, 0.0206643, 0.0208908, 0.0209947, 0.0210573, 0.0210918", \
            "0.0181611, 0.0192118, 0.0199529, 0.0202671, 0.0204588, 0.0205998, 0.0206853, 0.0207437", \
            "0.0182462, 0.0188815, 0.0195892, 0.019937, 0.0201887, 0.0203789, 0.0205052, 0.0205757", \
            "0.0187458, 0.0187706, 0.0193875, 0.0197497, 0.0200698, 0.0203092, 0.0204691, 0.0205755", \
            "0.0201949, 0.019118, 0.0195432, 0.0198718, 0.0202003, 0.0204829, 0.0206968, 0.0208393", \
            "0.0235124, 0.0205547, 0.0206119, 0.0208301, 0.0211118, 0.0214028, 0.0216563, 0.0218467", \
            "0.029894, 0.0241888, 0.0236481, 0.0236491, 0.0237951, 0.0240202, 0.0242592, 0.0244857", \
            "0.0420627, 0.032592, 0.030924, 0.0305338, 0.0303966, 0.0304417, 0.0305931, 0.0307836" \
          );
        }
        fall_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0248469, 0.0266681, 0.027387, 0.0276233, 0.0277691, 0.0278665, 0.0279253, 0.0279628", \
            "0.024661, 0.0261806, 0.0269831, 0.0272848, 0.0274901, 0.0276235, 0.0277065, 0.0277567", \
            "0.0246926, 0.0257943, 0.0266271, 0.0269943, 0.0272636, 0.0274485, 0.0275651, 0.0276369", \
            "0.0250927, 0.0256115, 0.0263971, 0.0268071, 0.0271391, 0.0273813, 0.0275408, 0.0276418", \
            "0.0263704, 0.0258675, 0.0264904, 0.0268983, 0.0272724, 0.0275725, 0.0277877, 0.0279284", \
            "0.0293101, 0.0271326, 0.0274323, 0.0277614, 0.0281278, 0.0284656, 0.0287347, 0.0289258", \
            "0.0354047, 0.030584, 0.0303177, 0.0304546, 0.030716, 0.0310281, 0.0313209, 0.0315557", \
            "0.0473365, 0.0386998, 0.0373856, 0.0371453, 0.0371483, 0.0373107, 0.0375466, 0.0377845" \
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
      capacitance : 0.00821476;
      rise_capacitance : 0.00821563;
      fall_capacitance : 0.00821388;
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
            "0.01327, 0.02167, 0.03323, 0.04514, 0.06465, 0.0973, 0.15168, 0.2423", \
            "0.0186, 0.0326, 0.04798, 0.06153, 0.08202, 0.11501, 0.16943, 0.2601", \
            "0.02182, 0.04237, 0.06392, 0.08113, 0.10487, 0.14016, 0.19565, 0.2864", \
            "0.02283, 0.05163, 0.08193, 0.10525, 0.13546, 0.17674, 0.23668, 0.3297", \
            "0.01844, 0.05978, 0.10351, 0.13725, 0.17987, 0.23456, 0.3073, 0.4105", \
            "-0.00006, 0.0595, 0.12339, 0.17274, 0.23522, 0.31454, 0.4144, 0.5444", \
            "-0.05085, 0.0341, 0.12728, 0.1999, 0.292, 0.4088, 0.5557, 0.7395", \
            "-0.1711, -0.0519, 0.0822, 0.1884, 0.324, 0.4967, 0.7138, 0.986" \
          );
        }
        rise_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.00775, 0.01573, 0.03043, 0.04706, 0.07513, 0.12243, 0.20143, 0.3331", \
            "0.01404, 0.02312, 0.0368, 0.05188, 0.07802, 0.12364, 0.2017, 0.3331", \
            "0.02151, 0.03345, 0.04834, 0.06296, 0.08731, 0.13001, 0.20489, 0.3341", \
            "0.03193, 0.04794, 0.06633, 0.08228, 0.10642, 0.14671, 0.21696, 0.3406", \
            "0.04925, 0.07184, 0.0969, 0.11723, 0.14496, 0.18596, 0.2524, 0.3674", \
            "0.0775, 0.11096, 0.1464, 0.17466, 0.21175, 0.26132, 0.3318, 0.4422", \
            "0.12419, 0.17454, 0.22682, 0.2672, 0.3193, 0.3877, 0.4771, 0.6002", \
            "0.2037, 0.2783, 0.3573, 0.4174, 0.4929, 0.5898, 0.7153, 0.8782" \
          );
        }
        cell_fall (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.033473, 0.06372, 0.113343, 0.165989, 0.252421, 0.396652, 0.636699, 1.03656", \
            "0.048001, 0.081551, 0.132322, 0.185294, 0.272095, 0.416666, 0.656973, 1.05701", \
            "0.064478, 0.105164, 0.160166, 0.214577, 0.301877, 0.446661, 0.687201, 1.08743", \
            "0.085854, 0.137501, 0.201545, 0.260525, 0.350982, 0.497058, 0.737718, 1.13812", \
            "0.119738, 0.188916, 0.270284, 0.340404, 0.441395, 0.595267, 0.839681, 1.24037", \
            "0.175988, 0.26854, 0.378084, 0.468886, 0.593276, 0.770356, 1.03332, 1.44442", \
            "0.27404, 0.39457, 0.54349, 0.66697, 0.83166, 1.05613, 1.36789, 1.82163", \
            "0.45018, 0.60728, 0.80296, 0.97096, 1.19664, 1.49876, 1.90299, 2.45689" \
          );
        }
        fall_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.019585, 0.055456, 0.120405, 0.190998, 0.307731, 0.503186, 0.828959, 1.37193", \
            "0.026458, 0.060034, 0.122035, 0.191522, 0.307773, 0.503187, 0.828961, 1.37193", \
            "0.036348, 0.070845, 0.129758, 0.196205, 0.309765, 0.503559, 0.828963, 1.37193", \
            "0.050033, 0.089111, 0.147645, 0.211042, 0.3196, 0.508107, 0.830089, 1.37193", \
            "0.070409, 0.121075, 0.185056, 0.248426, 0.352299, 0.531425, 0.841921, 1.37559", \
            "0.100083, 0.170751, 0.25123, 0.321694, 0.428185, 0.60159, 0.89594, 1.40649", \
            "0.14689, 0.24259, 0.35467, 0.44537, 0.56961, 0.75304, 1.04321, 1.52812", \
            "0.22759, 0.35015, 0.50458, 0.63157, 0.79835, 1.02233, 1.34124, 1.83076" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.0107574, 0.011133, 0.0112622, 0.0113024, 0.0113308, 0.0113529, 0.0113668, 0.0113759", \
            "0.0105496, 0.0109082, 0.0111224, 0.011198, 0.0112528, 0.0113025, 0.011332, 0.0113495", \
            "0.0105827, 0.0107873, 0.0110035, 0.0111163, 0.0111867, 0.0112545, 0.0113008, 0.0113279", \
            "0.0108533, 0.0108298, 0.0109532, 0.0110512, 0.0111435, 0.0112196, 0.0112743, 0.0113111", \
            "0.0116271, 0.0112678, 0.0111479, 0.011148, 0.0111854, 0.0112316, 0.0112779, 0.0113098", \
            "0.0134457, 0.0126316, 0.012078, 0.0118258, 0.0116461, 0.0115338, 0.0114745, 0.0114417", \
            "0.0174216, 0.0160198, 0.0147854, 0.0140575, 0.0133822, 0.0128151, 0.0123826, 0.0120714", \
            "0.0257684, 0.0236463, 0.0214688, 0.0199808, 0.0183988, 0.0168514, 0.0154793, 0.0143532" \
          );
        }
        fall_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "-0.00364229, -0.00290489, -0.00245173, -0.00226745, -0.00213497, -0.00204518, -0.00198742, -0.00195187", \
            "-0.0038462, -0.00342783, -0.00296142, -0.00268521, -0.00244382, -0.00225538, -0.00212308, -0.0020361", \
            "-0.00377567, -0.00359955, -0.00328582, -0.00302999, -0.00275347, -0.00249667, -0.00229338, -0.0021485", \
            "-0.00347654, -0.00351401, -0.00340162, -0.00324699, -0.00302194, -0.00275751, -0.00250595, -0.00230234", \
            "-0.00268602, -0.00298631, -0.00313774, -0.00315942, -0.00310229, -0.00295279, -0.00273697, -0.00250873", \
            "-0.000816222, -0.00151722, -0.00202519, -0.00230357, -0.00253584, -0.00267748, -0.00269503, -0.00259952", \
            "0.00337849, 0.00198681, 0.000915399, 0.000254286, -0.00042829, -0.00108106, -0.00162289, -0.00198878", \
            "0.0124012, 0.00995914, 0.00786545, 0.00655951, 0.00515679, 0.00366834, 0.00218365, 0.000831847" \
          );
        }
      }
    }
  }
}
