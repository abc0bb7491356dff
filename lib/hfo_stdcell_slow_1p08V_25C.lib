/* written by hfo liberty slow_1p08V_25C */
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
      capacitance : 0.00903402;
      rise_capacitance : 0.00903378;
      fall_capacitance : 0.00903426;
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
            "0.02306, 0.07616, 0.16075, 0.25212, 0.40311, 0.65607, 1.07763, 1.7802", \
            "0.0377, 0.09132, 0.17618, 0.26769, 0.41882, 0.67183, 1.09342, 1.796", \
            "0.05351, 0.11417, 0.19917, 0.29077, 0.44201, 0.69508, 1.11671, 1.8193", \
            "0.07265, 0.1526, 0.23754, 0.32922, 0.48055, 0.73369, 1.1554, 1.858", \
            "0.0996, 0.22163, 0.31504, 0.40667, 0.55804, 0.81124, 1.233, 1.9357", \
            "0.13486, 0.32505, 0.46306, 0.56247, 0.71373, 0.96687, 1.3886, 2.0914", \
            "0.17758, 0.47291, 0.68914, 0.84136, 1.02483, 1.2786, 1.7001, 2.4027", \
            "0.2253, 0.674, 1.0152, 1.2548, 1.5408, 1.887, 2.3242, 3.0263" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.01223, 0.08475, 0.20406, 0.33331, 0.54708, 0.90502, 1.50161, 2.4959", \
            "0.01652, 0.08475, 0.20406, 0.33331, 0.54708, 0.90501, 1.50163, 2.4958", \
            "0.02663, 0.08509, 0.20406, 0.33331, 0.54708, 0.90501, 1.50154, 2.4958", \
            "0.04085, 0.09353, 0.20406, 0.33331, 0.54708, 0.905, 1.50157, 2.4958", \
            "0.06515, 0.12664, 0.21495, 0.33418, 0.54708, 0.90501, 1.5016, 2.4959", \
            "0.10465, 0.19668, 0.27248, 0.36673, 0.55418, 0.905, 1.5016, 2.4959", \
            "0.16652, 0.3137, 0.41873, 0.49894, 0.63984, 0.9353, 1.5017, 2.4958", \
            "0.2642, 0.5049, 0.6663, 0.7817, 0.9274, 1.1444, 1.6028, 2.5068" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.021264, 0.064003, 0.132079, 0.205642, 0.327231, 0.530971, 0.870516, 1.43641", \
            "0.035814, 0.07977, 0.148057, 0.221723, 0.343423, 0.547191, 0.886753, 1.45266", \
            "0.051694, 0.103388, 0.17181, 0.245554, 0.367325, 0.571128, 0.91072, 1.47664", \
            "0.071467, 0.142935, 0.211388, 0.285189, 0.407022, 0.610867, 0.95048, 1.51642", \
            "0.100188, 0.210545, 0.291276, 0.364987, 0.486826, 0.6907, 1.03035, 1.59631", \
            "0.139414, 0.314054, 0.43776, 0.52549, 0.64717, 0.85089, 1.19047, 1.75641", \
            "0.18984, 0.46618, 0.66228, 0.79878, 0.96242, 1.17192, 1.51098, 2.07664", \
            "0.25213, 0.68019, 0.99485, 1.21225, 1.46948, 1.77891, 2.15409, 2.71838" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.009234, 0.063991, 0.154089, 0.251695, 0.41312, 0.683392, 1.13387, 1.88467", \
            "0.013888, 0.06399, 0.154088, 0.251696, 0.413121, 0.683395, 1.13388, 1.88467", \
            "0.022806, 0.064926, 0.154089, 0.251696, 0.413121, 0.683395, 1.13387, 1.88468", \
            "0.035971, 0.07477, 0.15438, 0.251691, 0.413121, 0.683395, 1.13388, 1.88468", \
            "0.05913, 0.108646, 0.168819, 0.254539, 0.413127, 0.68339, 1.13387, 1.88467", \
            "0.097525, 0.173237, 0.230968, 0.29336, 0.42613, 0.6834, 1.13387, 1.88468", \
            "0.15862, 0.28352, 0.36736, 0.43021, 0.52301, 0.72814, 1.13792, 1.88467", \
            "0.25509, 0.46785, 0.59947, 0.6914, 0.80604, 0.95744, 1.26717, 1.91367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "0.00873739, 0.00949888, 0.00961604, 0.00961724, 0.00963463, 0.00964904, 0.00965358, 0.00965071", \
            "0.00846682, 0.00924476, 0.00949075, 0.00956432, 0.00959899, 0.00963392, 0.0096525, 0.00966151", \
            "0.00835731, 0.00900273, 0.00932767, 0.00945523, 0.00953959, 0.00960152, 0.00963954, 0.00965071", \
            "0.00831657, 0.00878597, 0.00913003, 0.00930187, 0.00943375, 0.00953347, 0.00959849, 0.0096399", \
            "0.00836435, 0.008615, 0.00889458, 0.0090837, 0.00926202, 0.00940927, 0.00951641, 0.0095859", \
            "0.00859347, 0.00856563, 0.00872177, 0.00886661, 0.00904169, 0.00922133, 0.00937707, 0.00948868", \
            "0.0092205, 0.00877566, 0.00873254, 0.00877802, 0.00887642, 0.00902367, 0.00919237, 0.00934826", \
            "0.0107291, 0.00958043, 0.00918933, 0.00904905, 0.00897789, 0.00898581, 0.00906703, 0.009197" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.036684, 0.095378, 0.158964, 0.264125, 0.440208, 0.73368, 1.2228");
          values ( \
            "-0.00141452, -0.000674367, -0.0005772, -0.000534508, -0.000538164, -0.000527825, -0.000521739, -0.000518324", \
            "-0.00174761, -0.000890684, -0.000684196, -0.000619637, -0.00057829, -0.000551866, -0.000535667, -0.000526208", \
            "-0.0018905, -0.00112165, -0.000817302, -0.000709649, -0.000636089, -0.000588157, -0.000558067, -0.000540063", \
            "-0.00194826, -0.00135934, -0.000994476, -0.000838225, -0.000723358, -0.000644754, -0.000593812, -0.000562153", \
            "-0.0019081, -0.00157792, -0.00123226, -0.00103632, -0.000871299, -0.000746261, -0.000660166, -0.000604222", \
            "-0.00167534, -0.00166554, -0.00144963, -0.00126984, -0.00107858, -0.000906162, -0.00077248, -0.000678439", \
            "-0.00103583, -0.00146179, -0.00147587, -0.00140054, -0.00126648, -0.00109702, -0.000931073, -0.000794567", \
            "0.0004961, -0.000623668, -0.00101421, -0.00114533, -0.00119465, -0.00115687, -0.00105121, -0.00091849" \
          );
        }
      }
    }
  }
  cell (hfo_buf_6) {
    area : 19.9584;
    cell_footprint : "buf";
    cell_leakage_power : 40.9392;
    leakage_power () {
      value : 42.3808;
      when : "!A&!X";
    }
    leakage_power () {
      value : 39.4976;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00811221;
      rise_capacitance : 0.00811207;
      fall_capacitance : 0.00811234;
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
            "0.070102, 0.128403, 0.213692, 0.30537, 0.456772, 0.710336, 1.13286, 1.83703", \
            "0.085546, 0.143674, 0.229073, 0.320835, 0.472327, 0.725889, 1.14841, 1.85257", \
            "0.108934, 0.166837, 0.252336, 0.344187, 0.495777, 0.749375, 1.17192, 1.8761", \
            "0.146701, 0.204396, 0.289925, 0.381844, 0.533499, 0.78715, 1.20974, 1.91394", \
            "0.207671, 0.267778, 0.352778, 0.444563, 0.596172, 0.84983, 1.27243, 1.97664", \
            "0.298434, 0.3653, 0.44979, 0.54126, 0.6923, 0.94562, 1.36803, 2.07214", \
            "0.42642, 0.50937, 0.59319, 0.6837, 0.83425, 1.087, 1.50854, 2.21212", \
            "0.59779, 0.71025, 0.79906, 0.8875, 1.03617, 1.28746, 1.70814, 2.4106" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.019121, 0.089683, 0.208916, 0.33837, 0.552607, 0.91132, 1.50919, 2.5057", \
            "0.019132, 0.089687, 0.208914, 0.338398, 0.552611, 0.911324, 1.50921, 2.5057", \
            "0.019217, 0.089697, 0.208914, 0.338398, 0.552612, 0.911324, 1.5092, 2.5057", \
            "0.021171, 0.089769, 0.208918, 0.338398, 0.552609, 0.911325, 1.50921, 2.5057", \
            "0.029255, 0.091577, 0.209213, 0.338415, 0.552606, 0.911319, 1.50921, 2.5057", \
            "0.044197, 0.097896, 0.211649, 0.33976, 0.55317, 0.91133, 1.50921, 2.5057", \
            "0.07029, 0.11471, 0.21821, 0.34376, 0.55593, 0.91303, 1.50984, 2.5057", \
            "0.1127, 0.15516, 0.23793, 0.35398, 0.5618, 0.91743, 1.51278, 2.50734" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.08288, 0.13666, 0.20641, 0.28053, 0.40263, 0.60697, 0.94735, 1.5146", \
            "0.09783, 0.15152, 0.22133, 0.2955, 0.41767, 0.62201, 0.9624, 1.5296", \
            "0.12069, 0.17426, 0.24417, 0.3184, 0.44063, 0.64499, 0.9854, 1.5526", \
            "0.15842, 0.21202, 0.28204, 0.35633, 0.47862, 0.68302, 1.0234, 1.5907", \
            "0.22164, 0.27848, 0.34835, 0.42253, 0.54478, 0.74916, 1.0896, 1.6568", \
            "0.31488, 0.37942, 0.45021, 0.52441, 0.6461, 0.84999, 1.1901, 1.7572", \
            "0.44518, 0.5254, 0.5983, 0.67195, 0.79337, 0.997, 1.3362, 1.9024", \
            "0.6182, 0.7252, 0.8066, 0.8803, 1.0001, 1.2022, 1.5406, 2.1062" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.02259, 0.07596, 0.16469, 0.26212, 0.42378, 0.6946, 1.14604, 1.8985", \
            "0.02259, 0.07597, 0.16471, 0.26214, 0.42377, 0.6946, 1.14604, 1.8986", \
            "0.02264, 0.076, 0.1647, 0.26214, 0.42377, 0.69459, 1.14605, 1.8985", \
            "0.02348, 0.07614, 0.16472, 0.26214, 0.42378, 0.69461, 1.1461, 1.8985", \
            "0.03167, 0.07903, 0.16537, 0.26224, 0.42378, 0.6946, 1.1461, 1.8986", \
            "0.04702, 0.08852, 0.17045, 0.26503, 0.42502, 0.69482, 1.146, 1.8985", \
            "0.07384, 0.10918, 0.1817, 0.27247, 0.43012, 0.698, 1.1477, 1.8988", \
            "0.1171, 0.151, 0.2092, 0.2898, 0.4401, 0.705, 1.153, 1.9022" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.0161885, 0.0182195, 0.0185631, 0.0186392, 0.0186547, 0.0186658, 0.0186699, 0.0186533", \
            "0.0158712, 0.0177409, 0.0181786, 0.018286, 0.0183328, 0.0183537, 0.0183567, 0.0183401", \
            "0.0154947, 0.0171683, 0.0177185, 0.0179091, 0.0180423, 0.0180977, 0.0181191, 0.0181133", \
            "0.0151353, 0.0166377, 0.0172552, 0.0175041, 0.0176589, 0.017764, 0.0178167, 0.0178433", \
            "0.0148802, 0.0161667, 0.0168135, 0.0171217, 0.017364, 0.0175361, 0.0176439, 0.0177029", \
            "0.0148284, 0.0158627, 0.016483, 0.0168279, 0.0171307, 0.017373, 0.0175466, 0.0176489", \
            "0.0152034, 0.0159077, 0.0164678, 0.0168095, 0.0171501, 0.0174518, 0.017687, 0.0178648", \
            "0.0164978, 0.0166873, 0.0171459, 0.0174617, 0.0178001, 0.0181342, 0.018432, 0.0186639" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073533, 0.191186, 0.318643, 0.529438, 0.882396, 1.47066, 2.4511");
          values ( \
            "0.0257175, 0.027832, 0.0281359, 0.0281799, 0.0282266, 0.0282492, 0.0282615, 0.0282693", \
            "0.0253865, 0.0274102, 0.0277709, 0.0278544, 0.0278901, 0.0279158, 0.02793, 0.0279386", \
            "0.0250823, 0.0269378, 0.0274104, 0.0275471, 0.027623, 0.02767, 0.0276976, 0.0277073", \
            "0.0247496, 0.026457, 0.0270485, 0.0272541, 0.0273858, 0.027469, 0.0275194, 0.0275507", \
            "0.0245111, 0.0259968, 0.0266706, 0.0269548, 0.0271567, 0.0272919, 0.027378, 0.0274328", \
            "0.0244796, 0.0256641, 0.0263658, 0.0267134, 0.0269882, 0.0271892, 0.027325, 0.0274152", \
            "0.0248763, 0.0256629, 0.0263183, 0.0266957, 0.0270344, 0.027308, 0.0275061, 0.0276405", \
            "0.0262088, 0.0263716, 0.026919, 0.0272864, 0.0276527, 0.0279836, 0.0282482, 0.0284397" \
          );
        }
      }
    }
  }
  cell (hfo_clkbuf_6) {
    area : 19.9584;
    cell_footprint : "clkbuf";
    cell_leakage_power : 43.9097;
    leakage_power () {
      value : 45.0946;
      when : "!A&!X";
    }
    leakage_power () {
      value : 42.7248;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00890119;
      rise_capacitance : 0.00890107;
      fall_capacitance : 0.00890131;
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
            "0.07104, 0.129983, 0.215092, 0.306746, 0.458166, 0.711801, 1.13447, 1.8389", \
            "0.086217, 0.145042, 0.230234, 0.321953, 0.473452, 0.727087, 1.14976, 1.85419", \
            "0.109562, 0.16824, 0.253505, 0.345284, 0.496861, 0.750519, 1.1732, 1.87764", \
            "0.14784, 0.206533, 0.291831, 0.383668, 0.535273, 0.78896, 1.21167, 1.91612", \
            "0.210089, 0.272411, 0.357282, 0.449003, 0.600573, 0.85425, 1.27696, 1.98141", \
            "0.303148, 0.37419, 0.45884, 0.55036, 0.70142, 0.95479, 1.37731, 2.08166", \
            "0.436, 0.52573, 0.61042, 0.70112, 0.85187, 1.10481, 1.52655, 2.23042", \
            "0.61917, 0.74094, 0.83192, 0.92111, 1.07025, 1.32199, 1.74314, 2.44609" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.017743, 0.087672, 0.206893, 0.336459, 0.550876, 0.909893, 1.50831, 2.50565", \
            "0.017746, 0.087677, 0.206893, 0.33649, 0.550886, 0.90991, 1.5083, 2.50566", \
            "0.017822, 0.087692, 0.206893, 0.33649, 0.550889, 0.909908, 1.50832, 2.50566", \
            "0.019657, 0.087773, 0.206896, 0.33649, 0.550887, 0.909913, 1.50831, 2.50566", \
            "0.027717, 0.089635, 0.207164, 0.336498, 0.550886, 0.909915, 1.50831, 2.50566", \
            "0.041959, 0.096152, 0.209645, 0.33785, 0.55145, 0.90992, 1.50831, 2.50567", \
            "0.0661, 0.11298, 0.21613, 0.34168, 0.55412, 0.91162, 1.50895, 2.50566", \
            "0.10436, 0.15151, 0.23526, 0.3515, 0.55953, 0.91575, 1.51184, 2.50734" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.06737, 0.12977, 0.21804, 0.31302, 0.46987, 0.73257, 1.17033, 1.8999", \
            "0.08243, 0.14473, 0.23309, 0.32813, 0.48506, 0.74776, 1.18552, 1.9151", \
            "0.10516, 0.16739, 0.2559, 0.351, 0.508, 0.77073, 1.2085, 1.9381", \
            "0.14033, 0.20308, 0.29168, 0.38685, 0.5439, 0.80666, 1.2445, 1.974", \
            "0.19462, 0.261, 0.34951, 0.44455, 0.60155, 0.86428, 1.3021, 2.0316", \
            "0.27275, 0.34636, 0.43514, 0.53037, 0.68693, 0.94933, 1.3869, 2.1164", \
            "0.37748, 0.46689, 0.55594, 0.65042, 0.80697, 1.0694, 1.5062, 2.2352", \
            "0.5075, 0.6255, 0.7191, 0.8124, 0.9676, 1.2288, 1.6655, 2.3939" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.01731, 0.08657, 0.20181, 0.3272, 0.5347, 0.88216, 1.46127, 2.4265", \
            "0.01732, 0.08657, 0.2018, 0.32721, 0.5347, 0.88216, 1.46127, 2.4266", \
            "0.01744, 0.08659, 0.20181, 0.32721, 0.5347, 0.88216, 1.46129, 2.4265", \
            "0.01989, 0.08677, 0.20181, 0.32721, 0.5347, 0.88216, 1.46134, 2.4265", \
            "0.02687, 0.0894, 0.20244, 0.32726, 0.5347, 0.88216, 1.4613, 2.4265", \
            "0.03988, 0.09569, 0.20573, 0.32932, 0.53569, 0.88222, 1.4613, 2.4266", \
            "0.06238, 0.11045, 0.21198, 0.33355, 0.53912, 0.8847, 1.4623, 2.4265", \
            "0.0984, 0.1438, 0.2288, 0.3427, 0.5444, 0.8891, 1.4659, 2.4289" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.014175, 0.0159341, 0.0161675, 0.0162157, 0.0162082, 0.0162129, 0.016207, 0.0161866", \
            "0.0137731, 0.0154114, 0.0157139, 0.0157772, 0.0157956, 0.0158024, 0.0157966, 0.0157762", \
            "0.0134119, 0.0148886, 0.0152906, 0.0154165, 0.0155072, 0.0155432, 0.0155482, 0.0155386", \
            "0.0130889, 0.0144232, 0.0149007, 0.0150741, 0.0151692, 0.0152408, 0.0152674, 0.0152793", \
            "0.0128857, 0.0140354, 0.0145572, 0.0147868, 0.0149575, 0.015068, 0.0151378, 0.0151713", \
            "0.0129096, 0.0138226, 0.0143412, 0.0146108, 0.0148365, 0.0150032, 0.015127, 0.0151929", \
            "0.0133952, 0.0139845, 0.014461, 0.0147392, 0.0150049, 0.0152299, 0.0153969, 0.0155168", \
            "0.0148722, 0.0149337, 0.0153281, 0.0155944, 0.0158666, 0.0161262, 0.0163471, 0.0165103" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081327, 0.21145, 0.352417, 0.585554, 0.975924, 1.62654, 2.7109");
          values ( \
            "0.0243665, 0.026287, 0.0264724, 0.0264744, 0.0265009, 0.0265117, 0.0265165, 0.02652", \
            "0.0240069, 0.0258322, 0.0260918, 0.026143, 0.0261605, 0.0261759, 0.0261824, 0.0261871", \
            "0.0236179, 0.0253348, 0.0257231, 0.0258267, 0.0258742, 0.0259105, 0.0259311, 0.0259341", \
            "0.023296, 0.0248844, 0.0253854, 0.0255533, 0.0256628, 0.0257282, 0.0257672, 0.0257915", \
            "0.0230773, 0.0244644, 0.0250461, 0.0252839, 0.0254491, 0.0255577, 0.0256266, 0.0256703", \
            "0.0230756, 0.0241872, 0.0248049, 0.0251006, 0.0253303, 0.025495, 0.025605, 0.0256789", \
            "0.0235126, 0.0242672, 0.0248532, 0.0251805, 0.02547, 0.0256975, 0.0258601, 0.02597", \
            "0.0248924, 0.0251198, 0.0256184, 0.0259433, 0.02626, 0.0265416, 0.0267628, 0.026921" \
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
      capacitance : 0.0079087;
      rise_capacitance : 0.00790901;
      fall_capacitance : 0.00790839;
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
            "0.01764, 0.02956, 0.04957, 0.07112, 0.10673, 0.16648, 0.26606, 0.432", \
            "0.02991, 0.04512, 0.0652, 0.08682, 0.1225, 0.18227, 0.28186, 0.4478", \
            "0.04183, 0.06574, 0.08844, 0.11008, 0.14579, 0.20557, 0.30516, 0.4711", \
            "0.05537, 0.0914, 0.12444, 0.14876, 0.18449, 0.24426, 0.34384, 0.5098", \
            "0.0724, 0.12868, 0.17971, 0.21661, 0.26159, 0.322, 0.4216, 0.5875", \
            "0.08931, 0.17873, 0.25954, 0.31741, 0.38709, 0.47194, 0.5775, 0.7433", \
            "0.09574, 0.23757, 0.36695, 0.45928, 0.56971, 0.7027, 0.8622, 1.0548", \
            "0.068, 0.2893, 0.496, 0.6444, 0.8215, 1.0337, 1.2858, 1.5861" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.00757, 0.0235, 0.05171, 0.08226, 0.13281, 0.21737, 0.35836, 0.5934", \
            "0.01383, 0.02541, 0.05172, 0.08227, 0.13281, 0.21737, 0.35836, 0.5934", \
            "0.02239, 0.03493, 0.05551, 0.08299, 0.13281, 0.21737, 0.35836, 0.5934", \
            "0.03507, 0.05198, 0.07033, 0.09221, 0.13565, 0.21737, 0.35836, 0.5933", \
            "0.05736, 0.08182, 0.10649, 0.12612, 0.15865, 0.22708, 0.35879, 0.5933", \
            "0.09526, 0.13311, 0.16878, 0.19609, 0.23138, 0.28223, 0.388, 0.598", \
            "0.15826, 0.21994, 0.2748, 0.315, 0.36531, 0.4301, 0.5151, 0.6761", \
            "0.2621, 0.3648, 0.4537, 0.5163, 0.5921, 0.6862, 0.8049, 0.958" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.045237, 0.101076, 0.192312, 0.289815, 0.450431, 0.719104, 1.1666, 1.91225", \
            "0.059639, 0.114616, 0.206536, 0.304602, 0.465746, 0.734776, 1.18252, 1.92832", \
            "0.083147, 0.137024, 0.228803, 0.327101, 0.488621, 0.758013, 1.20605, 1.95206", \
            "0.116909, 0.176021, 0.267222, 0.365464, 0.527157, 0.79688, 1.24525, 1.99153", \
            "0.169361, 0.254209, 0.346404, 0.444215, 0.605714, 0.8755, 1.32416, 2.0708", \
            "0.249145, 0.38089, 0.50589, 0.6046, 0.76539, 1.03473, 1.48332, 2.23017", \
            "0.36881, 0.57448, 0.76894, 0.91164, 1.08778, 1.35586, 1.80357, 2.55003", \
            "0.55215, 0.86622, 1.17126, 1.39438, 1.66585, 1.99926, 2.44822, 3.19294" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.028931, 0.097513, 0.21657, 0.345556, 0.558871, 0.916054, 1.51135, 2.50352", \
            "0.028929, 0.097512, 0.216569, 0.345548, 0.558865, 0.916055, 1.51135, 2.50352", \
            "0.033045, 0.097513, 0.216569, 0.345549, 0.558863, 0.916046, 1.51135, 2.50352", \
            "0.049008, 0.100288, 0.216575, 0.345548, 0.55886, 0.916052, 1.51135, 2.50353", \
            "0.078144, 0.124045, 0.220901, 0.345571, 0.558864, 0.916048, 1.51135, 2.50353", \
            "0.126895, 0.191912, 0.264718, 0.36543, 0.56066, 0.91605, 1.51135, 2.50353", \
            "0.20343, 0.30781, 0.40152, 0.47533, 0.62414, 0.93139, 1.51135, 2.50353", \
            "0.31746, 0.49394, 0.6421, 0.74795, 0.88041, 1.09974, 1.57598, 2.50494" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "0.00852278, 0.00879159, 0.00884445, 0.00881198, 0.00881507, 0.00882239, 0.00882627, 0.00882879", \
            "0.00829799, 0.00866112, 0.0087871, 0.00881716, 0.00881723, 0.00883535, 0.00884571, 0.00885255", \
            "0.00816754, 0.00851662, 0.00869919, 0.008765, 0.00880103, 0.00883318, 0.00885435, 0.00885794", \
            "0.00808984, 0.00837427, 0.00858427, 0.00868226, 0.00875026, 0.00880402, 0.00883922, 0.00886118", \
            "0.00806855, 0.00824444, 0.00843987, 0.00855762, 0.00865954, 0.00874245, 0.00880034, 0.00883957", \
            "0.00815826, 0.00819809, 0.00831738, 0.00842034, 0.00853424, 0.00863876, 0.0087258, 0.00878987", \
            "0.00847667, 0.00833252, 0.00832199, 0.00835972, 0.00843269, 0.00853072, 0.00863073, 0.00871748", \
            "0.00929828, 0.008865, 0.00864312, 0.00856085, 0.00852118, 0.00852957, 0.00858098, 0.00865585" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.012774, 0.033212, 0.055354, 0.091973, 0.153288, 0.25548, 0.4258");
          values ( \
            "-0.00236852, -0.00177913, -0.00153251, -0.00142292, -0.00139346, -0.0013568, -0.00133409, -0.00132024", \
            "-0.00264733, -0.00216635, -0.00182275, -0.00166094, -0.00153681, -0.00144891, -0.00139133, -0.00135474", \
            "-0.00276818, -0.00241436, -0.00208467, -0.00188757, -0.00171064, -0.00157112, -0.00147221, -0.0014065", \
            "-0.0028293, -0.00258258, -0.0023179, -0.00212636, -0.0019232, -0.00173793, -0.00159124, -0.00148637", \
            "-0.0028315, -0.00269491, -0.00251425, -0.00236602, -0.0021813, -0.00197599, -0.00178267, -0.00162491", \
            "-0.0027233, -0.00270636, -0.00262109, -0.00253178, -0.00240365, -0.00223309, -0.00203376, -0.00183509", \
            "-0.00239701, -0.00252279, -0.0025618, -0.00254975, -0.00250116, -0.0024084, -0.00226705, -0.00208446", \
            "-0.00161011, -0.00193495, -0.00215003, -0.0022564, -0.00233345, -0.00236537, -0.00234044, -0.00225306" \
          );
        }
      }
    }
  }
}
