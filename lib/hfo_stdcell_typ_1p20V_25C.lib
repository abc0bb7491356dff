/* written by hfo liberty typ_1p20V_25C */
/* internal energy per edge: the VDD energy of the edge's window less leakage, and less C_load VDD^2 on the output's rise; the kit splits its energy between the edges otherwise, so compare per toggle */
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
    index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
  }
  power_lut_template (energy_hfo_invhs_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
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
      capacitance : 0.0093783;
      rise_capacitance : 0.00937792;
      fall_capacitance : 0.00937867;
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
            "0.01676, 0.04169, 0.08168, 0.12469, 0.19569, 0.31462, 0.5128, 0.8431", \
            "0.02569, 0.05493, 0.09504, 0.13817, 0.20931, 0.32831, 0.52653, 0.8568", \
            "0.03334, 0.07459, 0.11512, 0.15829, 0.22949, 0.34854, 0.54681, 0.8771", \
            "0.04141, 0.09934, 0.14877, 0.19192, 0.26312, 0.3822, 0.58052, 0.9109", \
            "0.05142, 0.13338, 0.20545, 0.259, 0.33095, 0.44999, 0.6483, 0.9787", \
            "0.06276, 0.17718, 0.28281, 0.36214, 0.46049, 0.58623, 0.7845, 1.1147", \
            "0.07343, 0.23077, 0.38213, 0.49919, 0.64591, 0.8294, 1.0569, 1.3872", \
            "0.0794, 0.2926, 0.5043, 0.6723, 0.8878, 1.1618, 1.5025, 1.9238" \
          );
        }
        rise_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.00888, 0.04258, 0.10013, 0.16248, 0.26557, 0.43821, 0.72593, 1.2055", \
            "0.01653, 0.04346, 0.10012, 0.16248, 0.26558, 0.4382, 0.72592, 1.2055", \
            "0.02499, 0.05169, 0.10109, 0.16247, 0.26558, 0.4382, 0.72593, 1.2055", \
            "0.03593, 0.07145, 0.1119, 0.16586, 0.26558, 0.4382, 0.72595, 1.2055", \
            "0.05325, 0.10491, 0.14918, 0.19181, 0.27676, 0.43871, 0.7259, 1.2055", \
            "0.0809, 0.15627, 0.22122, 0.26979, 0.33758, 0.47159, 0.7313, 1.2054", \
            "0.12731, 0.23462, 0.33185, 0.4039, 0.4932, 0.6092, 0.8179, 1.2314", \
            "0.2091, 0.3576, 0.4993, 0.6077, 0.7421, 0.909, 1.1192, 1.4441" \
          );
        }
        cell_fall (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.015791, 0.035714, 0.067493, 0.101702, 0.158174, 0.252839, 0.410584, 0.673467", \
            "0.024838, 0.049713, 0.081621, 0.115929, 0.172517, 0.26722, 0.424988, 0.687889", \
            "0.033242, 0.069645, 0.102761, 0.137094, 0.193735, 0.288464, 0.446258, 0.709175", \
            "0.042706, 0.094503, 0.137836, 0.172449, 0.229062, 0.3238, 0.481594, 0.744519", \
            "0.055466, 0.130087, 0.19397, 0.240919, 0.300343, 0.394932, 0.552668, 0.81555", \
            "0.072264, 0.178624, 0.273617, 0.343974, 0.4305, 0.53818, 0.69553, 0.95817", \
            "0.09375, 0.24268, 0.38156, 0.48698, 0.61764, 0.77953, 0.97878, 1.24417", \
            "0.12092, 0.32585, 0.52414, 0.67854, 0.8738, 1.11887, 1.42052, 1.79045" \
          );
        }
        fall_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.006928, 0.031624, 0.074369, 0.120681, 0.197266, 0.325474, 0.539163, 0.895311", \
            "0.013819, 0.032982, 0.074371, 0.120681, 0.19726, 0.32547, 0.539155, 0.895313", \
            "0.02179, 0.041852, 0.076202, 0.120673, 0.197264, 0.325474, 0.539161, 0.895313", \
            "0.032388, 0.060565, 0.08844, 0.125989, 0.197524, 0.32547, 0.539158, 0.89531", \
            "0.049555, 0.09169, 0.12602, 0.154628, 0.212685, 0.327838, 0.539153, 0.895316", \
            "0.077335, 0.141003, 0.19261, 0.230273, 0.2784, 0.367829, 0.5505, 0.89531", \
            "0.12401, 0.21819, 0.29782, 0.35511, 0.42487, 0.51296, 0.64963, 0.93617", \
            "0.20606, 0.34125, 0.46192, 0.55075, 0.65848, 0.78979, 0.95195, 1.17106" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.0107488, 0.0117086, 0.0120127, 0.0120645, 0.0120992, 0.0121422, 0.0121683, 0.0121905", \
            "0.0106851, 0.0112669, 0.0117013, 0.0118821, 0.011996, 0.0120942, 0.0121575, 0.0122025", \
            "0.0109576, 0.0110975, 0.0114467, 0.0116661, 0.0118472, 0.0119982, 0.0121034, 0.0121665", \
            "0.0116331, 0.0112651, 0.0113586, 0.0115136, 0.0116959, 0.0118745, 0.0120158, 0.0121185", \
            "0.013275, 0.01214, 0.0117609, 0.0116816, 0.0117091, 0.0118133, 0.0119402, 0.0120584", \
            "0.016977, 0.0146547, 0.0134736, 0.0129211, 0.0125022, 0.0122512, 0.01215, 0.0121423", \
            "0.0249025, 0.0208393, 0.0182867, 0.0168736, 0.0155607, 0.0144349, 0.0135874, 0.0130301", \
            "0.0413722, 0.0350388, 0.0302196, 0.0272892, 0.0243167, 0.0214341, 0.0188501, 0.0167256" \
          );
        }
        fall_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "-0.00232937, -0.00132093, -0.00105836, -0.000966348, -0.000933765, -0.000901237, -0.000881034, -0.000868505", \
            "-0.00250129, -0.00175357, -0.00133082, -0.00116525, -0.00104859, -0.000971764, -0.000922692, -0.000891872", \
            "-0.00228017, -0.001981, -0.00157028, -0.00135688, -0.00118665, -0.00106454, -0.000982597, -0.000929714", \
            "-0.00164481, -0.00190037, -0.00169606, -0.00150896, -0.00132176, -0.00116725, -0.00105357, -0.000976101", \
            "-0.0000429284, -0.00112364, -0.00139814, -0.00140558, -0.00132872, -0.00121416, -0.00110363, -0.0010159", \
            "0.00362237, 0.00127951, 0.000158734, -0.000322685, -0.000651697, -0.000828931, -0.000895425, -0.000904718", \
            "0.011523, 0.00735067, 0.00477407, 0.00339965, 0.00216714, 0.00115653, 0.000420788, -0.000066751", \
            "0.0279794, 0.0214447, 0.0164723, 0.0134894, 0.010533, 0.00774457, 0.00531953, 0.0033824" \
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
      capacitance : 0.00640435;
      rise_capacitance : 0.00640533;
      fall_capacitance : 0.00640336;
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
            "0.048369, 0.077727, 0.118173, 0.161303, 0.232379, 0.351357, 0.549557, 0.879836", \
            "0.062325, 0.091517, 0.132013, 0.175226, 0.246414, 0.365412, 0.563625, 0.893913", \
            "0.082559, 0.111683, 0.152143, 0.195385, 0.266603, 0.38564, 0.583881, 0.91418", \
            "0.108552, 0.139722, 0.17996, 0.223081, 0.294276, 0.413301, 0.611547, 0.94186", \
            "0.145609, 0.181175, 0.221515, 0.264458, 0.335376, 0.454187, 0.65231, 0.98256", \
            "0.196237, 0.239216, 0.280707, 0.323213, 0.39381, 0.5124, 0.71012, 1.04006", \
            "0.2642, 0.31726, 0.36366, 0.40618, 0.47607, 0.59397, 0.79134, 1.12092", \
            "0.35515, 0.41999, 0.47783, 0.52391, 0.59403, 0.71158, 0.90846, 1.23739" \
          );
        }
        rise_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01355, 0.04609, 0.102822, 0.165021, 0.268079, 0.440669, 0.72839, 1.20792", \
            "0.013568, 0.04611, 0.102827, 0.165023, 0.268063, 0.440677, 0.728382, 1.2079", \
            "0.014986, 0.046285, 0.102837, 0.165028, 0.268075, 0.440673, 0.728386, 1.20792", \
            "0.019803, 0.048128, 0.103219, 0.165077, 0.268065, 0.440677, 0.72838, 1.20792", \
            "0.027738, 0.053387, 0.105365, 0.16611, 0.268528, 0.440772, 0.728385, 1.20792", \
            "0.039768, 0.064377, 0.110555, 0.168969, 0.270167, 0.441804, 0.72888, 1.20798", \
            "0.0582, 0.08459, 0.12354, 0.17651, 0.27405, 0.44418, 0.73054, 1.20901", \
            "0.08685, 0.11719, 0.15309, 0.1977, 0.28666, 0.45136, 0.73515, 1.21195" \
          );
        }
        cell_fall (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.05542, 0.08374, 0.11739, 0.15208, 0.20883, 0.30365, 0.4615, 0.7244", \
            "0.06865, 0.09686, 0.13057, 0.16531, 0.22215, 0.31699, 0.47484, 0.7378", \
            "0.08826, 0.1164, 0.15016, 0.18495, 0.24183, 0.33669, 0.49456, 0.7575", \
            "0.11412, 0.14429, 0.1782, 0.21293, 0.26978, 0.36462, 0.52248, 0.7854", \
            "0.14989, 0.1842, 0.21926, 0.25419, 0.31094, 0.40547, 0.5631, 0.826", \
            "0.19661, 0.23743, 0.27485, 0.31001, 0.36663, 0.46117, 0.6186, 0.8809", \
            "0.25546, 0.30506, 0.34792, 0.38449, 0.44114, 0.5351, 0.6921, 0.9544", \
            "0.3271, 0.3873, 0.4406, 0.4821, 0.5411, 0.6356, 0.7926, 1.0542" \
          );
        }
        fall_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01545, 0.04062, 0.08161, 0.12716, 0.20334, 0.33141, 0.54505, 0.9012", \
            "0.01546, 0.04066, 0.08162, 0.12717, 0.20334, 0.33142, 0.54506, 0.9011", \
            "0.01623, 0.04087, 0.08168, 0.12719, 0.20334, 0.33141, 0.54505, 0.9012", \
            "0.021, 0.04329, 0.0825, 0.12745, 0.20341, 0.33142, 0.54505, 0.9012", \
            "0.02916, 0.04979, 0.08652, 0.12992, 0.20455, 0.33179, 0.54504, 0.9011", \
            "0.04171, 0.06171, 0.09432, 0.1352, 0.20793, 0.33391, 0.5463, 0.9016", \
            "0.0607, 0.08182, 0.11023, 0.14654, 0.21484, 0.338, 0.5492, 0.9036", \
            "0.0898, 0.1138, 0.1413, 0.1723, 0.2333, 0.3497, 0.5564, 0.9083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.018303, 0.0202288, 0.0209045, 0.0211083, 0.0212076, 0.0212802, 0.0213212, 0.0213437", \
            "0.0179545, 0.0195665, 0.0203249, 0.0206295, 0.0208835, 0.0210018, 0.0210692, 0.0211156", \
            "0.0178428, 0.0190624, 0.0198448, 0.0201866, 0.0204059, 0.0205913, 0.0207092, 0.0207796", \
            "0.0181816, 0.018914, 0.0196456, 0.0200426, 0.0203806, 0.0206332, 0.0208051, 0.0209115", \
            "0.0194591, 0.0194083, 0.019979, 0.0203604, 0.020732, 0.0210471, 0.0212849, 0.0214513", \
            "0.0227333, 0.021314, 0.0215938, 0.02189, 0.0222329, 0.0225779, 0.0228686, 0.023095", \
            "0.0300116, 0.026258, 0.0260464, 0.0261601, 0.0263902, 0.0266848, 0.0269959, 0.0272583", \
            "0.0449866, 0.0376334, 0.036539, 0.0363084, 0.0362852, 0.0364178, 0.0366425, 0.0368929" \
          );
        }
        fall_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0278884, 0.0298556, 0.0304751, 0.0306362, 0.0307484, 0.0308237, 0.0308656, 0.0308901", \
            "0.0275704, 0.0292918, 0.0299993, 0.030239, 0.0303871, 0.0304889, 0.0305501, 0.0305872", \
            "0.0275117, 0.028847, 0.0296388, 0.0299612, 0.0301851, 0.0303395, 0.0304371, 0.0304889", \
            "0.0279697, 0.028737, 0.0295213, 0.0299007, 0.0302027, 0.0304144, 0.0305544, 0.0306419", \
            "0.0294551, 0.0292669, 0.0299194, 0.0303173, 0.0306667, 0.0309419, 0.0311338, 0.0312589", \
            "0.0330483, 0.0312255, 0.031588, 0.0319242, 0.032274, 0.0325945, 0.0328398, 0.0330129", \
            "0.0405945, 0.0362403, 0.0360629, 0.0362295, 0.0365017, 0.0368011, 0.0370767, 0.0372928", \
            "0.0557274, 0.0477596, 0.0465509, 0.0463636, 0.0464032, 0.0465817, 0.0468135, 0.0470384" \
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
      capacitance : 0.00465808;
      rise_capacitance : 0.00465883;
      fall_capacitance : 0.00465733;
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
            "0.06182, 0.092735, 0.130163, 0.169364, 0.233777, 0.341516, 0.520927, 0.819868", \
            "0.075616, 0.106455, 0.143901, 0.183146, 0.247641, 0.355393, 0.534817, 0.833756", \
            "0.096632, 0.127336, 0.164767, 0.204044, 0.268579, 0.376359, 0.555804, 0.85476", \
            "0.128101, 0.160118, 0.197401, 0.236609, 0.301128, 0.408905, 0.588355, 0.88732", \
            "0.174668, 0.21188, 0.249856, 0.288814, 0.352922, 0.460454, 0.63977, 0.93865", \
            "0.240842, 0.285908, 0.32657, 0.365464, 0.4292, 0.5363, 0.715, 1.01349", \
            "0.33439, 0.38919, 0.4366, 0.47666, 0.53987, 0.64611, 0.82427, 1.12211", \
            "0.4695, 0.535, 0.59451, 0.64011, 0.70493, 0.81043, 0.98762, 1.28456" \
          );
        }
        rise_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.018045, 0.046521, 0.096313, 0.152087, 0.245165, 0.401412, 0.661917, 1.09617", \
            "0.018052, 0.046547, 0.096321, 0.152088, 0.245175, 0.401403, 0.661926, 1.09618", \
            "0.018257, 0.046657, 0.096341, 0.152084, 0.245164, 0.401412, 0.661928, 1.09618", \
            "0.022873, 0.048132, 0.096641, 0.152156, 0.245183, 0.401405, 0.661926, 1.09618", \
            "0.032064, 0.055353, 0.099795, 0.15351, 0.245576, 0.401439, 0.661925, 1.09619", \
            "0.04639, 0.069334, 0.10817, 0.158474, 0.24809, 0.402641, 0.66241, 1.0962", \
            "0.06797, 0.09284, 0.12635, 0.17039, 0.25468, 0.40617, 0.66454, 1.09744", \
            "0.10063, 0.12846, 0.16153, 0.19827, 0.27243, 0.41574, 0.66998, 1.10104" \
          );
        }
        cell_fall (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0589, 0.09113, 0.13018, 0.17068, 0.23706, 0.34799, 0.53266, 0.8403", \
            "0.07229, 0.10441, 0.14351, 0.18407, 0.25054, 0.36148, 0.54616, 0.8538", \
            "0.09209, 0.12406, 0.16321, 0.20382, 0.27034, 0.38131, 0.56601, 0.8737", \
            "0.11926, 0.15278, 0.19189, 0.23245, 0.29896, 0.40994, 0.59464, 0.9023", \
            "0.15675, 0.19439, 0.2344, 0.27498, 0.34118, 0.45189, 0.6364, 0.944", \
            "0.20455, 0.24887, 0.2909, 0.33153, 0.3976, 0.50814, 0.6922, 0.9993", \
            "0.26082, 0.31426, 0.36156, 0.40314, 0.46886, 0.5787, 0.7623, 1.0691", \
            "0.3197, 0.3838, 0.4418, 0.4878, 0.555, 0.6646, 0.8476, 1.1535" \
          );
        }
        fall_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.01687, 0.04606, 0.09408, 0.1474, 0.23646, 0.38598, 0.63538, 1.0511", \
            "0.01688, 0.04609, 0.09409, 0.14742, 0.23644, 0.38599, 0.63539, 1.0511", \
            "0.0173, 0.04625, 0.09414, 0.14742, 0.23646, 0.386, 0.63539, 1.0511", \
            "0.02196, 0.0481, 0.09463, 0.14757, 0.23647, 0.386, 0.6354, 1.0511", \
            "0.03047, 0.0546, 0.09818, 0.14945, 0.23723, 0.38612, 0.6354, 1.0511", \
            "0.04391, 0.06676, 0.10574, 0.15443, 0.24028, 0.38786, 0.6362, 1.0512", \
            "0.0647, 0.08833, 0.12185, 0.16541, 0.24673, 0.3917, 0.6389, 1.053", \
            "0.0968, 0.123, 0.1544, 0.1912, 0.2641, 0.4021, 0.6452, 1.0572" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0182926, 0.0197251, 0.0204198, 0.020656, 0.0207792, 0.0208723, 0.0209253, 0.0209598", \
            "0.0180553, 0.0193272, 0.0200369, 0.0203151, 0.0205188, 0.020637, 0.0207093, 0.0207558", \
            "0.0179942, 0.0189393, 0.0196529, 0.0199923, 0.0202679, 0.0204402, 0.0205533, 0.0206237", \
            "0.0184255, 0.0187849, 0.019426, 0.0197834, 0.0200687, 0.0202973, 0.0204572, 0.0205516", \
            "0.0198231, 0.0191517, 0.019601, 0.0199368, 0.0202653, 0.0205455, 0.020757, 0.0208995", \
            "0.0231013, 0.0205993, 0.0207155, 0.0209469, 0.0212298, 0.0215268, 0.0217767, 0.0219671", \
            "0.02973, 0.0243848, 0.0238972, 0.0239054, 0.0240563, 0.0242825, 0.024536, 0.0247505", \
            "0.0424769, 0.0331648, 0.0315219, 0.0311233, 0.0309766, 0.0310132, 0.0311587, 0.0313491" \
          );
        }
        fall_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0248326, 0.0267073, 0.0274057, 0.0276078, 0.027749, 0.027843, 0.0278965, 0.0279291", \
            "0.0246361, 0.0262937, 0.0270534, 0.027326, 0.0275004, 0.0276208, 0.0276932, 0.0277362", \
            "0.0245777, 0.0258508, 0.0266719, 0.0270225, 0.0272716, 0.0274456, 0.0275561, 0.0276184", \
            "0.0249611, 0.0256458, 0.0264352, 0.0268402, 0.0271672, 0.0274029, 0.0275606, 0.0276622", \
            "0.0262469, 0.025921, 0.0265473, 0.0269592, 0.0273323, 0.027633, 0.027849, 0.0279932", \
            "0.0293564, 0.0272909, 0.0275873, 0.0279138, 0.0282788, 0.0286208, 0.0288921, 0.0290878", \
            "0.0358647, 0.0310163, 0.0307193, 0.0308402, 0.0310918, 0.0313991, 0.0316939, 0.0319324", \
            "0.0486011, 0.0397408, 0.0383315, 0.0380524, 0.038024, 0.0381652, 0.0383904, 0.0386258" \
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
        cell_rise (delay_hfo_invhs_4) {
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
        rise_transition (delay_hfo_invhs_4) {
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
        cell_fall (delay_hfo_invhs_4) {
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
        fall_transition (delay_hfo_invhs_4) {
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
        rise_power (energy_hfo_invhs_4) {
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
        fall_power (energy_hfo_invhs_4) {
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
