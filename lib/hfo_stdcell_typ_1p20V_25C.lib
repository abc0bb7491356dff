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
      capacitance : 0.00937817;
      rise_capacitance : 0.00937808;
      fall_capacitance : 0.00937825;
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
            "0.01781, 0.04417, 0.08416, 0.12721, 0.19829, 0.31723, 0.51541, 0.8457", \
            "0.02616, 0.06001, 0.10155, 0.14476, 0.21593, 0.33494, 0.53316, 0.8635", \
            "0.03344, 0.07896, 0.12578, 0.17053, 0.24216, 0.36124, 0.55952, 0.8898", \
            "0.0412, 0.10251, 0.1602, 0.20994, 0.2847, 0.40492, 0.6033, 0.9336", \
            "0.05098, 0.13507, 0.21363, 0.27588, 0.36162, 0.48936, 0.691, 1.0217", \
            "0.06215, 0.17695, 0.28779, 0.37398, 0.48551, 0.63732, 0.8567, 1.1964", \
            "0.07316, 0.22881, 0.38267, 0.5053, 0.663, 0.8668, 1.1373, 1.5182", \
            "0.08, 0.2895, 0.5005, 0.6709, 0.8943, 1.1858, 1.5588, 2.0453" \
          );
        }
        rise_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.01043, 0.04294, 0.10012, 0.16246, 0.26556, 0.4382, 0.72594, 1.2055", \
            "0.0175, 0.04794, 0.10183, 0.16299, 0.26561, 0.43821, 0.72594, 1.2055", \
            "0.02558, 0.05907, 0.10931, 0.16733, 0.26735, 0.43851, 0.72593, 1.2055", \
            "0.03584, 0.07782, 0.1271, 0.18144, 0.27614, 0.44234, 0.72677, 1.2055", \
            "0.0521, 0.10973, 0.16571, 0.21863, 0.30707, 0.46298, 0.7367, 1.2083", \
            "0.0785, 0.15858, 0.23395, 0.29486, 0.38386, 0.53021, 0.785, 1.2341", \
            "0.12237, 0.23263, 0.33941, 0.4228, 0.5313, 0.6854, 0.9284, 1.3452", \
            "0.1994, 0.3491, 0.4976, 0.6161, 0.7694, 0.9677, 1.2376, 1.6452" \
          );
        }
        cell_fall (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.017149, 0.039452, 0.071335, 0.105573, 0.162133, 0.256794, 0.414535, 0.677419", \
            "0.025751, 0.056328, 0.091256, 0.126141, 0.182797, 0.27748, 0.435236, 0.69813", \
            "0.033712, 0.075441, 0.116988, 0.154762, 0.213126, 0.308228, 0.465987, 0.728882", \
            "0.042674, 0.099413, 0.151933, 0.195958, 0.259713, 0.358275, 0.517133, 0.780008", \
            "0.054935, 0.133744, 0.205749, 0.262448, 0.339233, 0.449564, 0.616495, 0.882711", \
            "0.071119, 0.179733, 0.282936, 0.361948, 0.463746, 0.600886, 0.792876, 1.0779", \
            "0.09209, 0.24078, 0.3857, 0.50011, 0.64508, 0.83159, 1.07743, 1.41481", \
            "0.11891, 0.32095, 0.52143, 0.68202, 0.89132, 1.16089, 1.50232, 1.9456" \
          );
        }
        fall_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.008751, 0.032666, 0.074535, 0.120665, 0.197237, 0.325458, 0.539158, 0.895325", \
            "0.015245, 0.039358, 0.07845, 0.122625, 0.197842, 0.325496, 0.539158, 0.89532", \
            "0.023049, 0.050741, 0.088804, 0.130693, 0.202632, 0.327414, 0.539467, 0.895319", \
            "0.03299, 0.068556, 0.108123, 0.148987, 0.217559, 0.336907, 0.543593, 0.896188", \
            "0.048979, 0.099112, 0.145563, 0.188063, 0.255659, 0.369289, 0.565746, 0.906718", \
            "0.075098, 0.146709, 0.210673, 0.261204, 0.333611, 0.447318, 0.63542, 0.9581", \
            "0.11886, 0.21934, 0.31315, 0.38381, 0.4746, 0.60118, 0.79318, 1.10553", \
            "0.19544, 0.33453, 0.46791, 0.57233, 0.70374, 0.87015, 1.09331, 1.4211" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.0107878, 0.01175, 0.0120483, 0.0121461, 0.0122108, 0.0122514, 0.0122775, 0.0122865", \
            "0.0106785, 0.0113055, 0.011735, 0.0119217, 0.0120584, 0.012153, 0.0122151, 0.0122505", \
            "0.0109165, 0.0111174, 0.0114829, 0.0117033, 0.0118903, 0.0120353, 0.012137, 0.0122025", \
            "0.0115367, 0.0112343, 0.0113733, 0.0115412, 0.0117307, 0.0119033, 0.0120386, 0.0121304", \
            "0.013066, 0.0120068, 0.0116976, 0.0116575, 0.0117114, 0.0118264, 0.0119545, 0.0120584", \
            "0.0165401, 0.0143115, 0.0132195, 0.0127338, 0.0123845, 0.0121875, 0.0121211, 0.0121302", \
            "0.024006, 0.0200753, 0.017632, 0.0163118, 0.0151129, 0.0141131, 0.013376, 0.0128979", \
            "0.0395475, 0.0333981, 0.0287324, 0.0259172, 0.0231042, 0.0204293, 0.0180829, 0.0161972" \
          );
        }
        fall_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "-0.00227508, -0.00126859, -0.00103669, -0.000966269, -0.00092151, -0.000893922, -0.000877063, -0.00086685", \
            "-0.00248763, -0.0016704, -0.0012713, -0.0011234, -0.0010221, -0.000955773, -0.000914006, -0.000888206", \
            "-0.002309, -0.00191112, -0.00149136, -0.00129149, -0.00114001, -0.00103326, -0.000962977, -0.000918511", \
            "-0.00172987, -0.00188562, -0.00162601, -0.00143331, -0.00125743, -0.00111863, -0.00102039, -0.000955232", \
            "-0.000229875, -0.00122125, -0.00140154, -0.00136482, -0.00126751, -0.00115329, -0.00105446, -0.000981068", \
            "0.00322954, 0.000974833, -0.0000345019, -0.000432146, -0.000683097, -0.000808219, -0.000853246, -0.000862847", \
            "0.0107008, 0.00665309, 0.00418527, 0.00291988, 0.00182712, 0.000960764, 0.000339389, -0.0000801265", \
            "0.0262873, 0.0199406, 0.0151069, 0.0122331, 0.0094525, 0.0069093, 0.0047554, 0.00305721" \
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
      capacitance : 0.00640575;
      rise_capacitance : 0.00640559;
      fall_capacitance : 0.00640591;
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
            "0.052124, 0.081442, 0.12191, 0.165093, 0.236254, 0.355241, 0.553448, 0.883731", \
            "0.069249, 0.098855, 0.139332, 0.18254, 0.253725, 0.372731, 0.570951, 0.90124", \
            "0.088974, 0.119564, 0.160009, 0.203203, 0.274375, 0.393374, 0.59159, 0.921881", \
            "0.113775, 0.146434, 0.186834, 0.229957, 0.301071, 0.420037, 0.618211, 0.948468", \
            "0.149432, 0.18651, 0.227035, 0.269934, 0.340889, 0.459699, 0.657769, 0.987901", \
            "0.197443, 0.241911, 0.283979, 0.32649, 0.396993, 0.515476, 0.713266, 1.04322", \
            "0.26214, 0.31595, 0.36311, 0.40585, 0.4758, 0.59374, 0.79106, 1.12062", \
            "0.34963, 0.41432, 0.47222, 0.51849, 0.58883, 0.70664, 0.90387, 1.23303" \
          );
        }
        rise_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.013667, 0.04611, 0.102819, 0.165014, 0.268059, 0.440667, 0.728382, 1.20792", \
            "0.014996, 0.046509, 0.102913, 0.165042, 0.268065, 0.440666, 0.728375, 1.20791", \
            "0.017636, 0.047579, 0.103277, 0.165223, 0.268143, 0.440692, 0.728378, 1.20792", \
            "0.021938, 0.049844, 0.104134, 0.165699, 0.268421, 0.440833, 0.728434, 1.20793", \
            "0.029723, 0.055282, 0.106326, 0.166888, 0.269161, 0.44132, 0.728694, 1.20803", \
            "0.041476, 0.066767, 0.112054, 0.169918, 0.270806, 0.442419, 0.729452, 1.20848", \
            "0.05893, 0.08613, 0.12519, 0.17781, 0.27499, 0.44491, 0.73115, 1.2096", \
            "0.08602, 0.11668, 0.15321, 0.19819, 0.28746, 0.45241, 0.7363, 1.21289" \
          );
        }
        cell_fall (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.05788, 0.08619, 0.11986, 0.15459, 0.21143, 0.30626, 0.46411, 0.7271", \
            "0.07376, 0.10222, 0.13598, 0.17073, 0.22759, 0.32244, 0.48029, 0.7433", \
            "0.09314, 0.12247, 0.15643, 0.19122, 0.24808, 0.34291, 0.50076, 0.7636", \
            "0.1176, 0.14886, 0.18324, 0.21809, 0.27495, 0.36973, 0.52752, 0.7904", \
            "0.1518, 0.18705, 0.22244, 0.25738, 0.3142, 0.40891, 0.5666, 0.8293", \
            "0.19642, 0.23789, 0.27571, 0.31098, 0.36761, 0.46209, 0.6195, 0.8821", \
            "0.25323, 0.30296, 0.34607, 0.3827, 0.4395, 0.5335, 0.6906, 0.9528", \
            "0.3233, 0.3831, 0.436, 0.4773, 0.5364, 0.631, 0.7881, 1.05" \
          );
        }
        fall_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01546, 0.04063, 0.08161, 0.12715, 0.20332, 0.3314, 0.54504, 0.9012", \
            "0.01622, 0.04097, 0.08172, 0.1272, 0.20334, 0.3314, 0.54505, 0.9011", \
            "0.01844, 0.04221, 0.08231, 0.12749, 0.20345, 0.33144, 0.54504, 0.9012", \
            "0.02269, 0.04504, 0.08387, 0.12844, 0.20395, 0.33165, 0.54516, 0.9012", \
            "0.03058, 0.05134, 0.08761, 0.13085, 0.2054, 0.33251, 0.5456, 0.9014", \
            "0.04254, 0.06294, 0.09543, 0.13605, 0.20857, 0.33451, 0.547, 0.9022", \
            "0.06051, 0.08203, 0.11077, 0.1471, 0.2154, 0.3385, 0.5496, 0.9041", \
            "0.0883, 0.1124, 0.1401, 0.1716, 0.2329, 0.3499, 0.5568, 0.9088" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0183229, 0.0201397, 0.0208577, 0.0210891, 0.0212328, 0.0213186, 0.0213692, 0.0213916", \
            "0.0180011, 0.019459, 0.0202601, 0.0205791, 0.0207959, 0.0209333, 0.0210212, 0.0210676", \
            "0.017945, 0.0190157, 0.0198124, 0.0201926, 0.0204802, 0.0206765, 0.0208051, 0.0208755", \
            "0.0182894, 0.0188689, 0.0195927, 0.0200004, 0.0203481, 0.0206103, 0.020793, 0.0209114", \
            "0.0195677, 0.0193255, 0.0198804, 0.020269, 0.0206442, 0.0209653, 0.0212007, 0.0213551", \
            "0.0227387, 0.0211151, 0.0213846, 0.0216844, 0.0220321, 0.0223747, 0.0226642, 0.0228546", \
            "0.029615, 0.0257581, 0.025562, 0.0256854, 0.0259262, 0.026228, 0.0265271, 0.0267895", \
            "0.0437513, 0.0364825, 0.0354442, 0.0352424, 0.035242, 0.0353951, 0.0356329, 0.0358833" \
          );
        }
        fall_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0279084, 0.0298236, 0.0304686, 0.0306679, 0.0307943, 0.0308727, 0.03092, 0.0309485", \
            "0.0275926, 0.0291949, 0.0299446, 0.0302129, 0.0303917, 0.0305059, 0.0305763, 0.0306189", \
            "0.0275998, 0.0287944, 0.0295974, 0.0299338, 0.0301745, 0.0303363, 0.0304384, 0.0305006", \
            "0.028065, 0.028684, 0.0294665, 0.0298514, 0.0301562, 0.0303732, 0.0305123, 0.0306002", \
            "0.0295287, 0.0291662, 0.0298162, 0.0302148, 0.0305677, 0.0308424, 0.0310347, 0.03116", \
            "0.0329255, 0.0309867, 0.031352, 0.0316935, 0.0320469, 0.0323634, 0.0326091, 0.0327772", \
            "0.040021, 0.0356792, 0.0355291, 0.0357093, 0.0359868, 0.0362925, 0.0365659, 0.0367811", \
            "0.0542875, 0.0464936, 0.045361, 0.0452096, 0.0452717, 0.045463, 0.0457041, 0.0459294" \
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
      capacitance : 0.00465908;
      rise_capacitance : 0.00465898;
      fall_capacitance : 0.00465918;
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
            "0.065677, 0.096566, 0.134005, 0.173247, 0.237745, 0.345493, 0.524916, 0.823858", \
            "0.084188, 0.115359, 0.152812, 0.192058, 0.256565, 0.364323, 0.543753, 0.842699", \
            "0.106891, 0.139235, 0.176751, 0.215968, 0.280428, 0.388155, 0.567571, 0.866511", \
            "0.136695, 0.171467, 0.209235, 0.248378, 0.312746, 0.4204, 0.599751, 0.898638", \
            "0.181666, 0.221133, 0.25985, 0.298857, 0.362996, 0.470432, 0.649607, 0.948321", \
            "0.245251, 0.292399, 0.33423, 0.373283, 0.436937, 0.543886, 0.722666, 1.02109", \
            "0.33431, 0.39048, 0.43943, 0.48014, 0.5435, 0.64963, 0.82767, 1.12552", \
            "0.46327, 0.5294, 0.58991, 0.63633, 0.70168, 0.80745, 0.98487, 1.28194" \
          );
        }
        rise_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.018076, 0.046538, 0.096309, 0.152074, 0.245156, 0.4014, 0.661929, 1.09619", \
            "0.019172, 0.046994, 0.096438, 0.152115, 0.245162, 0.4014, 0.661927, 1.09618", \
            "0.021851, 0.048483, 0.09701, 0.15237, 0.245257, 0.401425, 0.661921, 1.09618", \
            "0.026582, 0.051712, 0.098455, 0.153122, 0.245615, 0.401588, 0.661988, 1.09619", \
            "0.035301, 0.058949, 0.102179, 0.155189, 0.246695, 0.402193, 0.662306, 1.09632", \
            "0.049915, 0.07356, 0.111282, 0.160558, 0.249488, 0.403737, 0.66329, 1.0969", \
            "0.07061, 0.09656, 0.13031, 0.17354, 0.25671, 0.40748, 0.66558, 1.09842", \
            "0.10169, 0.13043, 0.16449, 0.20139, 0.27512, 0.41786, 0.67168, 1.10239" \
          );
        }
        cell_fall (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.06136, 0.09357, 0.13264, 0.17319, 0.23966, 0.35059, 0.53527, 0.8429", \
            "0.07765, 0.10993, 0.14907, 0.18965, 0.25614, 0.36709, 0.55177, 0.8595", \
            "0.09774, 0.13074, 0.17, 0.2106, 0.27709, 0.38804, 0.57272, 0.8803", \
            "0.12334, 0.15811, 0.19766, 0.23827, 0.30472, 0.41561, 0.60025, 0.9078", \
            "0.15921, 0.19786, 0.23819, 0.2788, 0.34515, 0.45591, 0.6404, 0.9479", \
            "0.20484, 0.24987, 0.29234, 0.33305, 0.39911, 0.50959, 0.6938, 1.0009", \
            "0.25928, 0.31285, 0.36037, 0.4021, 0.4679, 0.5777, 0.7614, 1.0682", \
            "0.3176, 0.3813, 0.4389, 0.4847, 0.5519, 0.6616, 0.8448, 1.151" \
          );
        }
        fall_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01688, 0.04607, 0.09408, 0.14741, 0.23644, 0.38599, 0.63539, 1.0511", \
            "0.01754, 0.04633, 0.09416, 0.14743, 0.23644, 0.38599, 0.63539, 1.0511", \
            "0.01964, 0.04742, 0.09462, 0.14764, 0.23651, 0.386, 0.6354, 1.0511", \
            "0.02384, 0.05004, 0.09593, 0.14837, 0.23687, 0.38614, 0.63546, 1.0511", \
            "0.03202, 0.05618, 0.09935, 0.15049, 0.23807, 0.3868, 0.6358, 1.0512", \
            "0.04489, 0.06816, 0.10695, 0.15538, 0.24097, 0.3886, 0.6369, 1.0518", \
            "0.06448, 0.0885, 0.1223, 0.1659, 0.2474, 0.3923, 0.6394, 1.0536", \
            "0.0949, 0.1211, 0.1528, 0.1901, 0.2635, 0.4023, 0.6456, 1.0577" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0183218, 0.0196846, 0.0203909, 0.0206403, 0.0208032, 0.0209059, 0.0209613, 0.0210078", \
            "0.0181611, 0.0192118, 0.0199493, 0.0202575, 0.020472, 0.020613, 0.0206973, 0.0207557", \
            "0.0182467, 0.0188808, 0.0195892, 0.0199394, 0.0202067, 0.0203969, 0.0205172, 0.0205997", \
            "0.0187394, 0.0187655, 0.0193827, 0.0197473, 0.0200614, 0.0203008, 0.0204571, 0.0205635", \
            "0.0201991, 0.0191245, 0.0195408, 0.0198706, 0.0202003, 0.0204853, 0.0206968, 0.0208513", \
            "0.0235094, 0.0205484, 0.0206083, 0.0208265, 0.0211094, 0.0213992, 0.0216443, 0.0218347", \
            "0.0298935, 0.0241831, 0.0236457, 0.0236491, 0.0237951, 0.0240214, 0.0242712, 0.0244857", \
            "0.042064, 0.0325905, 0.0309264, 0.0305374, 0.030399, 0.0304429, 0.0305931, 0.0307836" \
          );
        }
        fall_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0248469, 0.0266681, 0.0273864, 0.027625, 0.0277783, 0.0278756, 0.0279353, 0.0279714", \
            "0.024661, 0.0261806, 0.026983, 0.0272845, 0.0274903, 0.0276235, 0.0277066, 0.0277572", \
            "0.0246885, 0.0257955, 0.0266285, 0.0269936, 0.0272617, 0.0274456, 0.0275623, 0.0276334", \
            "0.0250879, 0.025609, 0.0263946, 0.0268039, 0.0271355, 0.0273776, 0.0275363, 0.0276373", \
            "0.026357, 0.0258579, 0.0264825, 0.0268924, 0.0272689, 0.0275706, 0.0277859, 0.027929", \
            "0.0293202, 0.0271221, 0.0274269, 0.0277593, 0.0281232, 0.0284633, 0.0287347, 0.0289284", \
            "0.035408, 0.0305786, 0.0303166, 0.0304551, 0.0307155, 0.0310248, 0.0313203, 0.0315589", \
            "0.0473335, 0.0387026, 0.0373914, 0.0371532, 0.0371525, 0.0373132, 0.0375472, 0.0377879" \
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
      capacitance : 0.00821447;
      rise_capacitance : 0.00821511;
      fall_capacitance : 0.00821383;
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
            "0.01327, 0.02167, 0.03323, 0.04513, 0.06464, 0.09729, 0.15168, 0.2423", \
            "0.0186, 0.0326, 0.04798, 0.06154, 0.08203, 0.11502, 0.16944, 0.2601", \
            "0.02183, 0.04238, 0.06393, 0.08114, 0.10488, 0.14017, 0.19566, 0.2864", \
            "0.02284, 0.05164, 0.08194, 0.10526, 0.13548, 0.17675, 0.23669, 0.3298", \
            "0.01845, 0.0598, 0.10352, 0.13726, 0.17988, 0.23456, 0.3073, 0.4105", \
            "-0.00007, 0.0595, 0.12339, 0.17273, 0.23521, 0.31454, 0.4144, 0.5444", \
            "-0.05085, 0.03409, 0.12726, 0.1999, 0.2919, 0.4088, 0.5557, 0.7395", \
            "-0.171, -0.0519, 0.0822, 0.1884, 0.324, 0.4967, 0.7138, 0.986" \
          );
        }
        rise_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.00775, 0.01573, 0.03041, 0.04702, 0.07506, 0.12239, 0.2014, 0.3331", \
            "0.01404, 0.02312, 0.03678, 0.05186, 0.07796, 0.12361, 0.20168, 0.3331", \
            "0.0215, 0.03344, 0.04832, 0.06289, 0.08725, 0.12998, 0.20487, 0.3341", \
            "0.03184, 0.04788, 0.0663, 0.08226, 0.10639, 0.14667, 0.21693, 0.3406", \
            "0.04905, 0.07172, 0.09682, 0.11718, 0.14489, 0.18593, 0.2524, 0.3676", \
            "0.07738, 0.11089, 0.14634, 0.17463, 0.21172, 0.2613, 0.3318, 0.4422", \
            "0.12414, 0.17452, 0.22681, 0.2672, 0.3194, 0.3876, 0.4771, 0.6002", \
            "0.2038, 0.2784, 0.3572, 0.4173, 0.493, 0.5898, 0.7153, 0.8782" \
          );
        }
        cell_fall (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.033473, 0.06372, 0.113344, 0.165995, 0.252424, 0.396656, 0.636703, 1.03657", \
            "0.048001, 0.081551, 0.132324, 0.185305, 0.272105, 0.416677, 0.656984, 1.05702", \
            "0.064485, 0.105167, 0.160169, 0.214585, 0.301893, 0.446674, 0.687213, 1.08744", \
            "0.085884, 0.137507, 0.201549, 0.260532, 0.350994, 0.497065, 0.737722, 1.13813", \
            "0.119779, 0.188939, 0.270291, 0.340411, 0.441399, 0.59527, 0.839681, 1.24036", \
            "0.176014, 0.26857, 0.378099, 0.468896, 0.593286, 0.770356, 1.03332, 1.44441", \
            "0.27393, 0.39459, 0.5435, 0.66698, 0.83167, 1.05613, 1.36789, 1.82163", \
            "0.45005, 0.60725, 0.80295, 0.97094, 1.19663, 1.49876, 1.90299, 2.45689" \
          );
        }
        fall_transition (delay_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.019585, 0.055456, 0.120404, 0.190992, 0.307726, 0.503195, 0.828974, 1.37194", \
            "0.026458, 0.060034, 0.12203, 0.191515, 0.307762, 0.503194, 0.828969, 1.37193", \
            "0.036331, 0.070836, 0.129749, 0.196192, 0.309746, 0.503574, 0.828971, 1.37194", \
            "0.050007, 0.089074, 0.147629, 0.211032, 0.319578, 0.508113, 0.830095, 1.37193", \
            "0.07032, 0.121037, 0.185018, 0.248389, 0.352284, 0.531442, 0.841928, 1.37559", \
            "0.100004, 0.170717, 0.251196, 0.321681, 0.428165, 0.60159, 0.89594, 1.40649", \
            "0.14687, 0.24257, 0.35466, 0.44535, 0.56959, 0.75303, 1.04321, 1.52811", \
            "0.22763, 0.35013, 0.50457, 0.63155, 0.79835, 1.02233, 1.34124, 1.83077" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "0.0107574, 0.011133, 0.0112654, 0.011309, 0.011338, 0.0113553, 0.0113656, 0.0113735", \
            "0.0105496, 0.0109082, 0.0111226, 0.0112087, 0.0112708, 0.0113109, 0.0113356, 0.0113531", \
            "0.0105825, 0.0107879, 0.0110042, 0.0111149, 0.0112011, 0.0112641, 0.0113068, 0.0113315", \
            "0.0108502, 0.0108301, 0.0109525, 0.0110508, 0.0111447, 0.011222, 0.0112743, 0.0113099", \
            "0.0116189, 0.0112647, 0.0111468, 0.0111469, 0.011183, 0.011234, 0.0112791, 0.0113038", \
            "0.0134427, 0.0126297, 0.0120746, 0.0118232, 0.0116437, 0.0115338, 0.0114745, 0.0114393", \
            "0.0174221, 0.0160181, 0.0147831, 0.0140555, 0.013381, 0.0128139, 0.0123826, 0.0120714", \
            "0.0257701, 0.0236456, 0.0214692, 0.0199818, 0.0184, 0.0168514, 0.0154793, 0.0143544" \
          );
        }
        fall_power (energy_hfo_invhs_4) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.010917, 0.028384, 0.047307, 0.078602, 0.131004, 0.21834, 0.3639");
          values ( \
            "-0.00364229, -0.00290489, -0.00244717, -0.00226102, -0.00212863, -0.00203958, -0.00198251, -0.00194702", \
            "-0.0038462, -0.00342783, -0.00295867, -0.00267937, -0.00243657, -0.00224858, -0.0021169, -0.0020301", \
            "-0.00377521, -0.00359921, -0.00328489, -0.00302748, -0.00274891, -0.00249258, -0.00228991, -0.00214505", \
            "-0.00347557, -0.00351315, -0.00340038, -0.00324563, -0.00302077, -0.00275661, -0.00250555, -0.00230198", \
            "-0.00268404, -0.00298462, -0.0031346, -0.00315682, -0.0031002, -0.0029515, -0.00273691, -0.00250872", \
            "-0.000815267, -0.00151567, -0.00202378, -0.00230217, -0.00253446, -0.00267662, -0.00269488, -0.00260044", \
            "0.00337952, 0.00198814, 0.000915952, 0.000254865, -0.000427778, -0.00108063, -0.00162281, -0.00198949", \
            "0.0124019, 0.00995961, 0.00786562, 0.00655981, 0.00515702, 0.00366835, 0.00218372, 0.000831773" \
          );
        }
      }
    }
  }
}
