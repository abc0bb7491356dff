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
    area : 18.144;
    cell_footprint : "buf";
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
      capacitance : 0.00617637;
      rise_capacitance : 0.00617622;
      fall_capacitance : 0.00617653;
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
            "0.074382, 0.133434, 0.218738, 0.310448, 0.46188, 0.715479, 1.13806, 1.84232", \
            "0.089972, 0.148904, 0.234288, 0.32607, 0.477583, 0.731184, 1.15376, 1.85802", \
            "0.113526, 0.172257, 0.25772, 0.349578, 0.50118, 0.754811, 1.17741, 1.88168", \
            "0.152293, 0.210851, 0.296335, 0.388246, 0.539899, 0.79358, 1.21621, 1.9205", \
            "0.216911, 0.278208, 0.363141, 0.454928, 0.606544, 0.86023, 1.28287, 1.98717", \
            "0.313953, 0.38307, 0.46754, 0.55888, 0.70991, 0.96325, 1.38571, 2.0899", \
            "0.45285, 0.53939, 0.62373, 0.71416, 0.86461, 1.1172, 1.53877, 2.24243", \
            "0.64282, 0.76032, 0.85085, 0.93948, 1.08803, 1.33919, 1.75974, 2.4621" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.020136, 0.089759, 0.20881, 0.338265, 0.552513, 0.911249, 1.50922, 2.50583", \
            "0.020133, 0.089763, 0.208811, 0.338289, 0.552519, 0.911267, 1.50921, 2.50584", \
            "0.020201, 0.089777, 0.20881, 0.33829, 0.552521, 0.91127, 1.50923, 2.50584", \
            "0.021579, 0.08985, 0.208812, 0.33829, 0.552525, 0.911273, 1.50923, 2.50584", \
            "0.029991, 0.091537, 0.209006, 0.338303, 0.552517, 0.911275, 1.50923, 2.50585", \
            "0.045174, 0.098506, 0.21142, 0.33947, 0.55295, 0.91127, 1.50923, 2.50584", \
            "0.07149, 0.11646, 0.21872, 0.34371, 0.55563, 0.91278, 1.50973, 2.50584", \
            "0.11441, 0.15837, 0.24014, 0.35503, 0.56199, 0.91733, 1.51261, 2.50732" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.08652, 0.14194, 0.21199, 0.28618, 0.40834, 0.61273, 0.95317, 1.5205", \
            "0.10152, 0.15687, 0.22697, 0.30121, 0.42344, 0.62783, 0.96828, 1.5356", \
            "0.12435, 0.17959, 0.24977, 0.32406, 0.44634, 0.65074, 0.9912, 1.5585", \
            "0.16223, 0.21748, 0.28777, 0.36211, 0.48444, 0.68888, 1.0294, 1.5967", \
            "0.22734, 0.28574, 0.35588, 0.43013, 0.55243, 0.75686, 1.0973, 1.6646", \
            "0.32354, 0.39044, 0.46166, 0.53585, 0.65751, 0.86146, 1.2017, 1.7688", \
            "0.45808, 0.54175, 0.61567, 0.68947, 0.81086, 1.0144, 1.3535, 1.9198", \
            "0.6364, 0.7483, 0.8316, 0.906, 1.026, 1.2279, 1.5662, 2.1317" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.02361, 0.07694, 0.16525, 0.26253, 0.42414, 0.69498, 1.14648, 1.8991", \
            "0.02361, 0.07696, 0.16525, 0.26255, 0.42414, 0.69499, 1.1465, 1.8991", \
            "0.02365, 0.07699, 0.16525, 0.26255, 0.42415, 0.69499, 1.14647, 1.899", \
            "0.02424, 0.07711, 0.16527, 0.26255, 0.42414, 0.69498, 1.14652, 1.8991", \
            "0.03226, 0.07969, 0.16581, 0.26265, 0.42416, 0.695, 1.1465, 1.899", \
            "0.04788, 0.08972, 0.17096, 0.26525, 0.42521, 0.69512, 1.1465, 1.899", \
            "0.07501, 0.11118, 0.18309, 0.27323, 0.43035, 0.6982, 1.1479, 1.8991", \
            "0.1188, 0.1541, 0.2122, 0.292, 0.4412, 0.7055, 1.1532, 1.9024" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.0147813, 0.0165361, 0.0168796, 0.0169672, 0.0169946, 0.017016, 0.0170236, 0.0170074", \
            "0.0145664, 0.0162073, 0.016616, 0.0167242, 0.0167743, 0.016801, 0.0168076, 0.0168022", \
            "0.0143117, 0.0157721, 0.016265, 0.016438, 0.0165593, 0.0166153, 0.0166456, 0.0166402", \
            "0.0140274, 0.0153353, 0.0158838, 0.0161075, 0.0162505, 0.0163485, 0.016408, 0.0164242", \
            "0.0138245, 0.0149371, 0.0155058, 0.0157802, 0.0159988, 0.0161541, 0.0162567, 0.0163054", \
            "0.0137843, 0.0146627, 0.0152055, 0.0155091, 0.0157785, 0.0159953, 0.0161487, 0.0162514", \
            "0.0141037, 0.0146576, 0.0151417, 0.0154399, 0.0157395, 0.0160082, 0.0162242, 0.0163809", \
            "0.0152109, 0.0152226, 0.0156071, 0.0158783, 0.0161714, 0.0164671, 0.0167317, 0.0169424" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073542, 0.191209, 0.318682, 0.529502, 0.882504, 1.47084, 2.4514");
          values ( \
            "0.0222375, 0.0240876, 0.0243902, 0.0244461, 0.0244981, 0.0245247, 0.0245399, 0.0245495", \
            "0.0220082, 0.0237936, 0.0241379, 0.0242245, 0.0242677, 0.0242966, 0.0243136, 0.024324", \
            "0.0217952, 0.023429, 0.0238597, 0.023989, 0.0240632, 0.0241108, 0.0241391, 0.0241503", \
            "0.0215335, 0.0230266, 0.0235575, 0.0237457, 0.0238671, 0.0239451, 0.0239934, 0.0240234", \
            "0.021347, 0.0226303, 0.0232302, 0.0234857, 0.0236697, 0.0237935, 0.0238735, 0.0239246", \
            "0.0213267, 0.0223308, 0.0229471, 0.0232569, 0.023504, 0.023686, 0.0238098, 0.0238926", \
            "0.0216798, 0.0222911, 0.0228596, 0.0231921, 0.0234938, 0.0237396, 0.023918, 0.0240403", \
            "0.0228429, 0.0228106, 0.0232703, 0.0235886, 0.0239107, 0.0242045, 0.0244422, 0.0246151" \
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
      capacitance : 0.00449337;
      rise_capacitance : 0.00449331;
      fall_capacitance : 0.00449344;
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
            "0.097088, 0.161682, 0.247234, 0.338927, 0.490218, 0.7435, 1.16552, 1.86881", \
            "0.112491, 0.177036, 0.262628, 0.354379, 0.505737, 0.759017, 1.18103, 1.88432", \
            "0.135845, 0.200261, 0.285895, 0.377687, 0.52909, 0.782391, 1.20442, 1.9077", \
            "0.175191, 0.239484, 0.325159, 0.416976, 0.568437, 0.82177, 1.24382, 1.94712", \
            "0.249037, 0.315086, 0.400478, 0.49225, 0.64371, 0.89706, 1.31913, 2.02244", \
            "0.363191, 0.43949, 0.52436, 0.61537, 0.76626, 1.01929, 1.44117, 2.14438", \
            "0.53064, 0.62728, 0.71354, 0.80371, 0.95363, 1.2054, 1.62626, 2.32886", \
            "0.76791, 0.89851, 0.99423, 1.08333, 1.23118, 1.48136, 1.90068, 2.60139" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.027102, 0.093806, 0.21136, 0.340456, 0.554439, 0.912819, 1.51019, 2.50588", \
            "0.027097, 0.093813, 0.211359, 0.340483, 0.554443, 0.912826, 1.5102, 2.50588", \
            "0.027123, 0.093834, 0.21136, 0.340483, 0.554442, 0.912823, 1.5102, 2.50588", \
            "0.027338, 0.093897, 0.211369, 0.340488, 0.554445, 0.912823, 1.51021, 2.50588", \
            "0.034624, 0.09493, 0.211464, 0.340501, 0.554441, 0.912831, 1.51021, 2.50588", \
            "0.052035, 0.10395, 0.21399, 0.34136, 0.5546, 0.91283, 1.5102, 2.50588", \
            "0.08201, 0.12674, 0.22454, 0.34709, 0.5575, 0.9141, 1.5105, 2.50588", \
            "0.13117, 0.17571, 0.2533, 0.36359, 0.56664, 0.91981, 1.51372, 2.50725" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.09164, 0.16026, 0.24952, 0.34463, 0.50141, 0.76378, 1.20088, 1.9293", \
            "0.10694, 0.1755, 0.26481, 0.35997, 0.51682, 0.7792, 1.2163, 1.9447", \
            "0.12995, 0.19837, 0.28776, 0.38297, 0.53987, 0.80227, 1.23938, 1.9678", \
            "0.16812, 0.23648, 0.32597, 0.42125, 0.57821, 0.84064, 1.2778, 2.0062", \
            "0.23566, 0.3063, 0.3956, 0.49085, 0.64782, 0.91026, 1.3474, 2.0758", \
            "0.3364, 0.41551, 0.50514, 0.59986, 0.75624, 1.01833, 1.4553, 2.1836", \
            "0.47807, 0.57431, 0.66537, 0.75964, 0.91548, 1.1766, 1.6125, 2.3402", \
            "0.6658, 0.7926, 0.8906, 0.9842, 1.1383, 1.3981, 1.8329, 2.5589" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.02578, 0.09401, 0.20774, 0.33259, 0.53963, 0.88645, 1.46458, 2.4282", \
            "0.02577, 0.09401, 0.20774, 0.3326, 0.53964, 0.88646, 1.46466, 2.4282", \
            "0.0258, 0.09404, 0.20774, 0.33259, 0.53963, 0.88647, 1.46458, 2.4282", \
            "0.02613, 0.09411, 0.20774, 0.3326, 0.53963, 0.88647, 1.46458, 2.4282", \
            "0.03361, 0.0957, 0.20795, 0.33263, 0.53963, 0.88647, 1.4646, 2.4282", \
            "0.04962, 0.10458, 0.21144, 0.33409, 0.54003, 0.88648, 1.4646, 2.4283", \
            "0.07773, 0.12455, 0.22189, 0.3406, 0.54384, 0.8883, 1.4652, 2.4282", \
            "0.124, 0.1672, 0.2473, 0.3561, 0.5532, 0.8948, 1.4691, 2.4302" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.0144399, 0.016057, 0.0164322, 0.0165406, 0.016587, 0.0166228, 0.0166348, 0.0166294", \
            "0.014289, 0.0158583, 0.0162616, 0.0163764, 0.0164369, 0.0164716, 0.0164836, 0.0164782", \
            "0.0141497, 0.0155807, 0.0160272, 0.0161777, 0.0162684, 0.0163204, 0.0163431, 0.0163378", \
            "0.0139598, 0.0152362, 0.0157367, 0.0159347, 0.0160783, 0.0161584, 0.0162135, 0.016219", \
            "0.0138038, 0.0148755, 0.0154029, 0.0156496, 0.0158396, 0.0159748, 0.0160515, 0.0161002", \
            "0.013791, 0.0146141, 0.0151243, 0.0154033, 0.015643, 0.0158344, 0.0159651, 0.0160462", \
            "0.0141193, 0.0145427, 0.015, 0.0152769, 0.0155511, 0.0157911, 0.0159758, 0.0161109", \
            "0.0152261, 0.0149033, 0.0152558, 0.0155089, 0.01578, 0.0160502, 0.0162781, 0.0164671" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081192, 0.211099, 0.351832, 0.584582, 0.974304, 1.62384, 2.7064");
          values ( \
            "0.0197717, 0.0216413, 0.0219771, 0.0220492, 0.0221109, 0.0221442, 0.0221639, 0.0221765", \
            "0.019643, 0.0214642, 0.0218332, 0.0219312, 0.0219852, 0.02202, 0.0220409, 0.0220539", \
            "0.0195042, 0.0211752, 0.0216203, 0.0217565, 0.0218373, 0.0218892, 0.0219202, 0.0219345", \
            "0.0192892, 0.0208059, 0.0213446, 0.0215384, 0.0216647, 0.0217463, 0.0217974, 0.0218293", \
            "0.0191161, 0.0204189, 0.0210217, 0.0212808, 0.0214691, 0.0215966, 0.0216795, 0.0217327", \
            "0.0190915, 0.0200965, 0.0207128, 0.0210231, 0.0212737, 0.0214601, 0.0215873, 0.021673", \
            "0.0193726, 0.0199593, 0.0205241, 0.0208561, 0.0211621, 0.021411, 0.0215943, 0.0217207", \
            "0.0203544, 0.0202358, 0.0206868, 0.0210012, 0.0213227, 0.0216209, 0.0218635, 0.0220419" \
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
