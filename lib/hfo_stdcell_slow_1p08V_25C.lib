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
    cell_leakage_power : 38.2966;
    leakage_power () {
      value : 40.2565;
      when : "!A&!X";
    }
    leakage_power () {
      value : 36.3367;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00676722;
      rise_capacitance : 0.0067671;
      fall_capacitance : 0.00676733;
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
            "0.080878, 0.14067, 0.226128, 0.317822, 0.46917, 0.722593, 1.14486, 1.84858", \
            "0.096392, 0.156058, 0.241596, 0.333364, 0.4848, 0.738221, 1.16049, 1.8642", \
            "0.119869, 0.179307, 0.264921, 0.356769, 0.508288, 0.761747, 1.18403, 1.88776", \
            "0.158915, 0.218108, 0.303746, 0.395668, 0.547255, 0.80077, 1.22309, 1.92684", \
            "0.226074, 0.287375, 0.372459, 0.464279, 0.615853, 0.86939, 1.29174, 1.99551", \
            "0.327438, 0.39611, 0.48065, 0.57192, 0.72288, 0.97606, 1.39822, 2.10189", \
            "0.47346, 0.55889, 0.64318, 0.73348, 0.88376, 1.13606, 1.55726, 2.26035", \
            "0.6746, 0.7902, 0.88073, 0.96903, 1.11718, 1.36793, 1.78796, 2.48957" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.022496, 0.091718, 0.210546, 0.339866, 0.55394, 0.9124, 1.50989, 2.50572", \
            "0.022493, 0.091723, 0.210545, 0.339897, 0.553943, 0.912406, 1.50988, 2.50572", \
            "0.022537, 0.091741, 0.210545, 0.339896, 0.553942, 0.912409, 1.50989, 2.50573", \
            "0.023372, 0.091801, 0.21055, 0.339895, 0.553938, 0.912405, 1.50989, 2.50574", \
            "0.031914, 0.093371, 0.210686, 0.339911, 0.553942, 0.912408, 1.50989, 2.50574", \
            "0.048059, 0.100804, 0.21331, 0.34111, 0.55435, 0.91241, 1.50989, 2.50573", \
            "0.07633, 0.12003, 0.22142, 0.3459, 0.55733, 0.91403, 1.51041, 2.50573", \
            "0.12286, 0.16454, 0.24477, 0.35856, 0.56458, 0.91918, 1.51364, 2.50736" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.09435, 0.15085, 0.2213, 0.29557, 0.41771, 0.62199, 0.96221, 1.5291", \
            "0.10925, 0.16567, 0.23617, 0.31049, 0.4327, 0.63699, 0.9772, 1.5441", \
            "0.13199, 0.18828, 0.25886, 0.33323, 0.4555, 0.6598, 1.00002, 1.5669", \
            "0.17, 0.22625, 0.29695, 0.37138, 0.4937, 0.69804, 1.0383, 1.6052", \
            "0.23759, 0.29622, 0.36678, 0.44116, 0.56348, 0.76782, 1.1081, 1.675", \
            "0.33836, 0.40507, 0.47669, 0.55096, 0.67257, 0.87643, 1.2164, 1.7831", \
            "0.48044, 0.56312, 0.6374, 0.7113, 0.83265, 1.036, 1.3748, 1.9406", \
            "0.6702, 0.7804, 0.864, 0.9385, 1.0583, 1.2599, 1.5978, 2.1626" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.02665, 0.07991, 0.16798, 0.26508, 0.42649, 0.69709, 1.14822, 1.9002", \
            "0.02665, 0.07992, 0.16797, 0.26508, 0.42649, 0.69709, 1.14826, 1.9002", \
            "0.02668, 0.07995, 0.16799, 0.26509, 0.42649, 0.69709, 1.14824, 1.9001", \
            "0.02701, 0.08006, 0.168, 0.26509, 0.42648, 0.69709, 1.14827, 1.9002", \
            "0.03475, 0.08231, 0.16843, 0.26517, 0.42649, 0.69709, 1.1483, 1.9002", \
            "0.05135, 0.09294, 0.17385, 0.26787, 0.42754, 0.69717, 1.1483, 1.9002", \
            "0.08051, 0.11572, 0.18717, 0.2768, 0.43332, 0.7005, 1.1497, 1.9002", \
            "0.1283, 0.1614, 0.2186, 0.2975, 0.4457, 0.7089, 1.1556, 1.9039" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.0164818, 0.0184973, 0.0189227, 0.0190276, 0.0190647, 0.0190871, 0.0190985, 0.0190832", \
            "0.0162414, 0.0181401, 0.0186344, 0.0187641, 0.0188261, 0.0188549, 0.0188609, 0.0188564", \
            "0.015971, 0.0176517, 0.0182305, 0.0184325, 0.0185647, 0.018627, 0.0186557, 0.0186512", \
            "0.0156364, 0.0171391, 0.0177801, 0.0180437, 0.0182202, 0.0183354, 0.0183964, 0.0184244", \
            "0.0153789, 0.0166592, 0.0173189, 0.0176397, 0.0178961, 0.0180784, 0.0181912, 0.0182516", \
            "0.0152932, 0.0163125, 0.0169398, 0.017293, 0.0176067, 0.0178612, 0.01804, 0.0181543", \
            "0.0155735, 0.0162408, 0.0168004, 0.0171461, 0.0174943, 0.0178072, 0.0180615, 0.0182407", \
            "0.0166601, 0.0167462, 0.0171945, 0.0175099, 0.0178506, 0.0181948, 0.0185042, 0.0187481" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.073485, 0.191061, 0.318435, 0.529092, 0.88182, 1.4697, 2.4495");
          values ( \
            "0.0245578, 0.026685, 0.0270577, 0.0271323, 0.0271935, 0.0272257, 0.0272442, 0.0272557", \
            "0.0242987, 0.0263589, 0.026776, 0.0268808, 0.0269326, 0.0269662, 0.0269853, 0.0269968", \
            "0.0240685, 0.0259502, 0.0264576, 0.0266092, 0.0266954, 0.0267489, 0.0267797, 0.0267925", \
            "0.0237674, 0.0254774, 0.0260967, 0.026316, 0.0264577, 0.0265474, 0.0266021, 0.0266358", \
            "0.0235281, 0.0250041, 0.0256998, 0.0259983, 0.0262126, 0.0263567, 0.026449, 0.0265076", \
            "0.0234681, 0.0246296, 0.0253421, 0.0257022, 0.0259909, 0.0262041, 0.0263487, 0.026446", \
            "0.0237944, 0.0245219, 0.0251783, 0.0255637, 0.0259153, 0.0262026, 0.0264123, 0.0265556", \
            "0.0249456, 0.0249788, 0.0255143, 0.0258826, 0.0262573, 0.0266009, 0.0268799, 0.0270834" \
          );
        }
      }
    }
  }
  cell (hfo_clkbuf_6) {
    area : 18.144;
    cell_footprint : "clkbuf";
    cell_leakage_power : 37.0575;
    leakage_power () {
      value : 38.3824;
      when : "!A&!X";
    }
    leakage_power () {
      value : 35.7327;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00522254;
      rise_capacitance : 0.00522252;
      fall_capacitance : 0.00522256;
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
            "0.102065, 0.1673, 0.252937, 0.344618, 0.495884, 0.74911, 1.17104, 1.87417", \
            "0.117273, 0.182459, 0.268136, 0.359878, 0.511206, 0.764433, 1.18635, 1.88948", \
            "0.140451, 0.205512, 0.291224, 0.383002, 0.534379, 0.787625, 1.20956, 1.91269", \
            "0.179671, 0.244588, 0.330337, 0.422151, 0.573589, 0.82687, 1.24882, 1.95197", \
            "0.254387, 0.320807, 0.406319, 0.498112, 0.64956, 0.90287, 1.32485, 2.02801", \
            "0.3706, 0.44732, 0.53245, 0.6235, 0.77441, 1.02741, 1.44922, 2.15229", \
            "0.54135, 0.63853, 0.7251, 0.81541, 0.96545, 1.21726, 1.63807, 2.34053", \
            "0.7836, 0.91491, 1.01118, 1.10052, 1.24849, 1.49879, 1.91819, 2.61882" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.02787, 0.094385, 0.211734, 0.340777, 0.554686, 0.912984, 1.51022, 2.50567", \
            "0.027871, 0.094391, 0.211735, 0.340792, 0.554689, 0.912987, 1.51023, 2.50568", \
            "0.027889, 0.094414, 0.211736, 0.340791, 0.554685, 0.912983, 1.51022, 2.50568", \
            "0.028062, 0.094475, 0.211743, 0.340788, 0.554685, 0.912989, 1.51023, 2.50568", \
            "0.034749, 0.09536, 0.211838, 0.340811, 0.554693, 0.912989, 1.51023, 2.50568", \
            "0.05216, 0.10447, 0.21444, 0.34171, 0.55483, 0.91299, 1.51023, 2.50568", \
            "0.0822, 0.12737, 0.22519, 0.3477, 0.55796, 0.9144, 1.51056, 2.50569", \
            "0.13165, 0.17656, 0.25427, 0.36439, 0.56727, 0.92035, 1.51407, 2.50726" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.09601, 0.1653, 0.25467, 0.34979, 0.50656, 0.76888, 1.20589, 1.9341", \
            "0.11117, 0.1804, 0.26983, 0.36499, 0.52182, 0.78415, 1.22116, 1.9494", \
            "0.13406, 0.20315, 0.29265, 0.38787, 0.54475, 0.8071, 1.24411, 1.9723", \
            "0.17225, 0.24125, 0.33086, 0.42615, 0.58309, 0.84547, 1.2825, 2.0108", \
            "0.24088, 0.31202, 0.4015, 0.49677, 0.65374, 0.91615, 1.3532, 2.0815", \
            "0.34362, 0.42328, 0.51326, 0.60807, 0.76448, 1.02656, 1.4634, 2.1916", \
            "0.48839, 0.58528, 0.67677, 0.77123, 0.92725, 1.1885, 1.6243, 2.3518", \
            "0.6808, 0.8085, 0.9071, 1.0009, 1.1552, 1.4152, 1.8502, 2.5761" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.02647, 0.09466, 0.20823, 0.33299, 0.53997, 0.88673, 1.46475, 2.4281", \
            "0.02647, 0.09467, 0.20823, 0.33301, 0.53998, 0.88673, 1.46477, 2.4282", \
            "0.02649, 0.0947, 0.20823, 0.33301, 0.53998, 0.88673, 1.46472, 2.4281", \
            "0.02678, 0.09477, 0.20824, 0.33302, 0.53998, 0.88673, 1.46472, 2.4282", \
            "0.03384, 0.09625, 0.20843, 0.33305, 0.53998, 0.88673, 1.4647, 2.4282", \
            "0.04987, 0.10526, 0.21209, 0.33461, 0.5404, 0.88674, 1.4648, 2.4282", \
            "0.07804, 0.1253, 0.22276, 0.34142, 0.54452, 0.8888, 1.4654, 2.4281", \
            "0.1246, 0.1682, 0.2484, 0.3572, 0.5541, 0.8956, 1.4697, 2.4304" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.0147143, 0.0163901, 0.0167894, 0.0169016, 0.016947, 0.016972, 0.0169899, 0.0169729", \
            "0.0145222, 0.0161536, 0.0165832, 0.0166996, 0.0167601, 0.0167884, 0.0168063, 0.0167893", \
            "0.0143481, 0.0158404, 0.0163121, 0.0164642, 0.0165528, 0.0166048, 0.0166227, 0.0166164", \
            "0.0141325, 0.0154527, 0.015974, 0.0161801, 0.016326, 0.0164104, 0.0164498, 0.0164652", \
            "0.0139318, 0.0150455, 0.0155928, 0.0158475, 0.0160441, 0.0161835, 0.0162662, 0.0163032", \
            "0.0139, 0.0147495, 0.0152774, 0.0155645, 0.0158129, 0.0160107, 0.0161474, 0.0162276", \
            "0.0142062, 0.0146523, 0.0151207, 0.0154089, 0.0156908, 0.015935, 0.0161257, 0.0162599", \
            "0.0152953, 0.0149891, 0.0153506, 0.0156118, 0.0158905, 0.0161725, 0.0164064, 0.0165946" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.081174, 0.211052, 0.351754, 0.584453, 0.974088, 1.62348, 2.7058");
          values ( \
            "0.02088, 0.0228209, 0.0231714, 0.0232441, 0.0233049, 0.023337, 0.0233557, 0.0233676", \
            "0.0207135, 0.0226103, 0.022996, 0.0230936, 0.0231433, 0.0231767, 0.0231951, 0.0232065", \
            "0.0205477, 0.0222875, 0.0227489, 0.0228856, 0.0229639, 0.0230124, 0.0230402, 0.0230521", \
            "0.0203051, 0.0218723, 0.0224313, 0.0226293, 0.0227555, 0.0228354, 0.0228843, 0.0229146", \
            "0.0201055, 0.0214402, 0.0220634, 0.0223312, 0.0225237, 0.0226525, 0.0227348, 0.0227878", \
            "0.0200452, 0.0210788, 0.0217141, 0.0220343, 0.0222935, 0.0224855, 0.0226152, 0.022702", \
            "0.0203093, 0.0209153, 0.0214941, 0.0218354, 0.0221503, 0.0224069, 0.0225954, 0.0227249", \
            "0.0212751, 0.0211695, 0.0216312, 0.0219533, 0.0222837, 0.0225909, 0.0228413, 0.0230254" \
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
