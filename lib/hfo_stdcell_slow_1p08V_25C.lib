/* written by hfo liberty slow_1p08V_25C */
/* internal energy per edge: the VDD energy of the edge's window less leakage, and less C_load VDD^2 on the output's rise; the kit splits its energy between the edges otherwise, so compare per toggle */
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
      max_capacitance : 0.9;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.02306, 0.0621, 0.12451, 0.19179, 0.30293, 0.48913, 0.79942, 1.3165", \
            "0.0377, 0.07718, 0.13986, 0.2073, 0.3186, 0.50486, 0.81519, 1.3323", \
            "0.05351, 0.10004, 0.1628, 0.23034, 0.34174, 0.52808, 0.83846, 1.3556", \
            "0.07265, 0.13803, 0.20116, 0.26874, 0.38022, 0.56665, 0.87709, 1.3943", \
            "0.0996, 0.1998, 0.2787, 0.34621, 0.4577, 0.64416, 0.9547, 1.472", \
            "0.13486, 0.2911, 0.41291, 0.50007, 0.61346, 0.79982, 1.1103, 1.6276", \
            "0.17758, 0.41945, 0.6109, 0.74655, 0.90984, 1.1116, 1.4219, 1.939", \
            "0.2253, 0.5903, 0.8917, 1.1058, 1.362, 1.6715, 2.0451, 2.5629" \
          );
        }
        rise_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.01223, 0.06507, 0.15288, 0.24801, 0.40535, 0.66879, 1.10786, 1.8397", \
            "0.01652, 0.06507, 0.15288, 0.24801, 0.40535, 0.66879, 1.10787, 1.8397", \
            "0.02663, 0.06668, 0.15288, 0.24801, 0.40535, 0.66878, 1.10791, 1.8397", \
            "0.04085, 0.07855, 0.154, 0.24801, 0.40535, 0.66878, 1.10788, 1.8396", \
            "0.06515, 0.11482, 0.17296, 0.25384, 0.40535, 0.66878, 1.1079, 1.8397", \
            "0.10465, 0.18, 0.24235, 0.30198, 0.42676, 0.67023, 1.1079, 1.8396", \
            "0.16652, 0.28849, 0.37979, 0.44824, 0.5419, 0.7343, 1.1207, 1.8396", \
            "0.2643, 0.4638, 0.6081, 0.7094, 0.835, 0.9977, 1.2889, 1.8965" \
          );
        }
        cell_fall (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.021264, 0.052702, 0.102904, 0.157063, 0.246546, 0.396513, 0.646431, 1.06294", \
            "0.035814, 0.068395, 0.118827, 0.173106, 0.262713, 0.412718, 0.662659, 1.07918", \
            "0.051694, 0.092001, 0.142533, 0.1969, 0.286586, 0.436637, 0.686607, 1.10316", \
            "0.071467, 0.130051, 0.1821, 0.2365, 0.326254, 0.476351, 0.726359, 1.14293", \
            "0.100188, 0.191007, 0.261396, 0.31634, 0.406052, 0.556166, 0.80621, 1.22281", \
            "0.139414, 0.283368, 0.39296, 0.47075, 0.56658, 0.71643, 0.96636, 1.38292", \
            "0.18984, 0.41706, 0.5917, 0.71387, 0.85996, 1.03771, 1.28715, 1.70329", \
            "0.25213, 0.60176, 0.88168, 1.07728, 1.30887, 1.58651, 1.91974, 2.34578" \
          );
        }
        fall_transition (delay_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.009234, 0.049126, 0.115439, 0.18728, 0.306098, 0.50502, 0.836579, 1.38917", \
            "0.013888, 0.049127, 0.115442, 0.187284, 0.306098, 0.505018, 0.836573, 1.38918", \
            "0.022806, 0.051605, 0.115439, 0.187279, 0.306098, 0.505018, 0.836572, 1.38918", \
            "0.035971, 0.064612, 0.117857, 0.187285, 0.306097, 0.505018, 0.83657, 1.38917", \
            "0.05913, 0.099277, 0.139654, 0.196461, 0.306577, 0.50502, 0.836572, 1.38918", \
            "0.097525, 0.159888, 0.209263, 0.249762, 0.33523, 0.51022, 0.83657, 1.38918", \
            "0.15862, 0.26301, 0.33649, 0.39059, 0.45986, 0.58709, 0.86094, 1.38917", \
            "0.25509, 0.43343, 0.55255, 0.63393, 0.73359, 0.86081, 1.05195, 1.47444" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "0.00873038, 0.00943918, 0.0095867, 0.00959793, 0.00962383, 0.00964217, 0.00965293, 0.00965935", \
            "0.0084668, 0.00914434, 0.00942459, 0.00951908, 0.00956983, 0.00961517, 0.00964429, 0.00966259", \
            "0.00835731, 0.00889356, 0.0092317, 0.00938084, 0.00948775, 0.00956765, 0.00962053, 0.00964747", \
            "0.00831656, 0.00869311, 0.00901667, 0.00920156, 0.00935599, 0.009478, 0.00956437, 0.00962046", \
            "0.00836429, 0.00855432, 0.00878986, 0.00897043, 0.00915726, 0.00932464, 0.00945744, 0.00955134", \
            "0.00859458, 0.00854275, 0.00865615, 0.00877494, 0.00893369, 0.0091151, 0.00928787, 0.00942928", \
            "0.0092211, 0.00881456, 0.00873032, 0.00874467, 0.00881054, 0.0089304, 0.0090902, 0.00925754", \
            "0.0107291, 0.00972247, 0.00930104, 0.00912586, 0.00901137, 0.00897246, 0.00901023, 0.00911492" \
          );
        }
        fall_power (energy_hfo_inv_3) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.027, 0.0702, 0.117, 0.1944, 0.324, 0.54, 0.9");
          values ( \
            "-0.00141452, -0.000721937, -0.000599625, -0.000548784, -0.000546874, -0.000533483, -0.000524885, -0.000520156", \
            "-0.00174761, -0.000982937, -0.000736937, -0.000654826, -0.000600807, -0.0005663, -0.000544367, -0.000531298", \
            "-0.0018905, -0.00123742, -0.000901158, -0.000769696, -0.000676466, -0.000614354, -0.000574307, -0.000549752", \
            "-0.00194825, -0.00147291, -0.00110581, -0.000927125, -0.000787461, -0.000688075, -0.000621496, -0.000579311", \
            "-0.0019081, -0.00166061, -0.00135286, -0.0011518, -0.000966317, -0.00081627, -0.000707524, -0.000634759", \
            "-0.00167534, -0.00169927, -0.00153826, -0.00138151, -0.0011935, -0.00100577, -0.000847589, -0.000730494", \
            "-0.00103583, -0.00142671, -0.00149102, -0.00145347, -0.0013536, -0.00120073, -0.00102831, -0.000872158", \
            "0.0004961, -0.00048092, -0.000904316, -0.00107541, -0.00117529, -0.00118966, -0.00112061, -0.000998966" \
          );
        }
      }
    }
  }
  cell (hfo_buf_6) {
    area : 18.144;
    cell_footprint : "BU";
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
      capacitance : 0.00617503;
      rise_capacitance : 0.00617622;
      fall_capacitance : 0.00617385;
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
            "0.074382, 0.118979, 0.182055, 0.249511, 0.360765, 0.547019, 0.857339, 1.37447", \
            "0.089972, 0.134443, 0.197582, 0.265119, 0.376459, 0.562723, 0.873043, 1.39018", \
            "0.113526, 0.157803, 0.220977, 0.288593, 0.400027, 0.586334, 0.89668, 1.41383", \
            "0.152293, 0.196418, 0.259567, 0.327224, 0.43871, 0.625075, 0.93546, 1.45264", \
            "0.216911, 0.26387, 0.326515, 0.393968, 0.505373, 0.69172, 1.00211, 1.5193", \
            "0.313953, 0.36859, 0.43114, 0.4982, 0.60906, 0.79492, 1.10505, 1.62209", \
            "0.45285, 0.52359, 0.58785, 0.65401, 0.76414, 0.94937, 1.25859, 1.7749", \
            "0.64282, 0.74011, 0.81478, 0.88057, 0.98865, 1.17215, 1.4802, 1.99545" \
          );
        }
        rise_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.020136, 0.07026, 0.157267, 0.252249, 0.40954, 0.672937, 1.11198, 1.84377", \
            "0.020133, 0.070268, 0.157265, 0.252269, 0.409543, 0.672938, 1.11199, 1.84377", \
            "0.020201, 0.070294, 0.157268, 0.252267, 0.409542, 0.672947, 1.112, 1.84378", \
            "0.021579, 0.070429, 0.15728, 0.252267, 0.409539, 0.672937, 1.11199, 1.84378", \
            "0.029991, 0.073018, 0.157764, 0.252332, 0.409545, 0.672943, 1.11199, 1.84377", \
            "0.045174, 0.081779, 0.161382, 0.25418, 0.41038, 0.67316, 1.112, 1.84378", \
            "0.07149, 0.10321, 0.17153, 0.26003, 0.41394, 0.67534, 1.11305, 1.84399", \
            "0.11441, 0.14793, 0.20051, 0.27692, 0.42268, 0.68084, 1.11701, 1.84629" \
          );
        }
        cell_fall (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.08652, 0.12956, 0.18214, 0.23692, 0.32678, 0.47697, 0.72703, 1.1436", \
            "0.10152, 0.14448, 0.19711, 0.25194, 0.34187, 0.49207, 0.74213, 1.1587", \
            "0.12435, 0.16718, 0.21989, 0.27477, 0.36476, 0.51498, 0.76505, 1.1817", \
            "0.16224, 0.20506, 0.25785, 0.31279, 0.40284, 0.55309, 0.80319, 1.2198", \
            "0.22734, 0.27318, 0.32604, 0.38086, 0.47085, 0.62108, 0.8712, 1.2878", \
            "0.32353, 0.37717, 0.43169, 0.48664, 0.57635, 0.72594, 0.9756, 1.392", \
            "0.45808, 0.52667, 0.5854, 0.64059, 0.72984, 0.8791, 1.1282, 1.5435", \
            "0.6364, 0.7292, 0.7993, 0.8571, 0.9459, 1.0936, 1.3413, 1.7559" \
          );
        }
        fall_transition (delay_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.02361, 0.06263, 0.12679, 0.19783, 0.31626, 0.51505, 0.84654, 1.3991", \
            "0.02361, 0.06265, 0.1268, 0.19783, 0.31626, 0.51505, 0.84655, 1.3991", \
            "0.02365, 0.0627, 0.12681, 0.19783, 0.31626, 0.51505, 0.84654, 1.3991", \
            "0.02424, 0.06288, 0.12685, 0.19785, 0.31625, 0.51505, 0.84658, 1.3991", \
            "0.03226, 0.06631, 0.12792, 0.19812, 0.3163, 0.51505, 0.8465, 1.3991", \
            "0.04788, 0.07769, 0.13467, 0.20219, 0.31818, 0.5157, 0.8465, 1.3991", \
            "0.07501, 0.10124, 0.14993, 0.21254, 0.32488, 0.5199, 0.8489, 1.3999", \
            "0.1188, 0.1458, 0.185, 0.2375, 0.3401, 0.529, 0.8553, 1.4043" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0147813, 0.0163591, 0.0168004, 0.0169268, 0.0169721, 0.0170055, 0.0170205, 0.0170312", \
            "0.0145664, 0.0160245, 0.0165153, 0.0166654, 0.0167442, 0.0167874, 0.0168045, 0.0168152", \
            "0.0143117, 0.0155866, 0.0161287, 0.0163457, 0.0165055, 0.0165865, 0.0166317, 0.0166532", \
            "0.0140274, 0.0151513, 0.0157182, 0.0159785, 0.0161621, 0.0162959, 0.0163725, 0.0164264", \
            "0.0138245, 0.0147634, 0.0153229, 0.0156199, 0.0158726, 0.016068, 0.0161997, 0.016286", \
            "0.0137843, 0.0145103, 0.0150227, 0.0153283, 0.0156199, 0.0158714, 0.0160701, 0.0161995", \
            "0.0141037, 0.0145343, 0.0149697, 0.015258, 0.0155593, 0.0158509, 0.0161024, 0.0162859", \
            "0.0152109, 0.0151399, 0.015462, 0.0157093, 0.0159912, 0.0162903, 0.0165775, 0.0168149" \
          );
        }
        fall_power (energy_hfo_buf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0222314, 0.023929, 0.0243198, 0.024405, 0.0244737, 0.0245105, 0.0245311, 0.0245432", \
            "0.0220082, 0.0236231, 0.0240558, 0.024176, 0.0242399, 0.024281, 0.0243039, 0.0243169", \
            "0.0217933, 0.0232427, 0.0237486, 0.0239177, 0.02402, 0.0240852, 0.0241232, 0.0241388", \
            "0.0215354, 0.0228276, 0.0234078, 0.0236402, 0.0237984, 0.0239024, 0.0239666, 0.0240044", \
            "0.021347, 0.0224324, 0.0230474, 0.0233403, 0.0235662, 0.0237251, 0.0238291, 0.023894", \
            "0.0213267, 0.0221516, 0.0227463, 0.0230746, 0.023361, 0.0235839, 0.023741, 0.0238458", \
            "0.0216798, 0.0221441, 0.0226616, 0.0229923, 0.0233144, 0.0235993, 0.0238177, 0.0239721", \
            "0.0228426, 0.0227111, 0.0230982, 0.023393, 0.0237162, 0.0240318, 0.0243058, 0.0245181" \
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
      capacitance : 0.00449231;
      rise_capacitance : 0.00449331;
      fall_capacitance : 0.00449131;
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
            "0.097088, 0.143063, 0.20093, 0.262146, 0.362894, 0.531442, 0.81218, 1.27997", \
            "0.112491, 0.158417, 0.216313, 0.27759, 0.378406, 0.546962, 0.827696, 1.29548", \
            "0.135845, 0.181657, 0.239559, 0.300873, 0.401741, 0.57032, 0.85107, 1.31886", \
            "0.175191, 0.22089, 0.278793, 0.340127, 0.441054, 0.609675, 0.89046, 1.35827", \
            "0.249037, 0.296608, 0.354205, 0.415433, 0.516324, 0.68495, 0.96575, 1.43358", \
            "0.363191, 0.42033, 0.47854, 0.53919, 0.63931, 0.80742, 1.08793, 1.5556", \
            "0.53064, 0.60549, 0.66796, 0.7282, 0.82747, 0.99457, 1.27379, 1.74053", \
            "0.76791, 0.87012, 0.94648, 1.00892, 1.10668, 1.27174, 1.54947, 2.01462" \
          );
        }
        rise_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.027102, 0.070145, 0.146905, 0.232324, 0.374456, 0.612751, 1.01001, 1.67221", \
            "0.027097, 0.070155, 0.146911, 0.232336, 0.374461, 0.612757, 1.01002, 1.67222", \
            "0.027123, 0.070191, 0.146917, 0.232333, 0.374462, 0.612755, 1.01003, 1.67222", \
            "0.027338, 0.070303, 0.146935, 0.232337, 0.374463, 0.612751, 1.01003, 1.67222", \
            "0.034624, 0.072206, 0.147256, 0.232405, 0.374466, 0.612753, 1.01003, 1.67223", \
            "0.052035, 0.08416, 0.15223, 0.23449, 0.37514, 0.61282, 1.01003, 1.67223", \
            "0.08201, 0.11102, 0.16782, 0.24391, 0.38019, 0.61537, 1.01106, 1.67238", \
            "0.13117, 0.16261, 0.20719, 0.26993, 0.39479, 0.62357, 1.01626, 1.67521" \
          );
        }
        cell_fall (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.09164, 0.14055, 0.20135, 0.26499, 0.36946, 0.54412, 0.83492, 1.3194", \
            "0.10694, 0.15578, 0.21663, 0.28032, 0.38487, 0.55953, 0.85034, 1.3348", \
            "0.12995, 0.17864, 0.23955, 0.30329, 0.4079, 0.58258, 0.87341, 1.3579", \
            "0.16812, 0.21672, 0.27771, 0.34152, 0.44621, 0.62093, 0.91179, 1.3963", \
            "0.23566, 0.28657, 0.34741, 0.41114, 0.51581, 0.69054, 0.9814, 1.466", \
            "0.3364, 0.39499, 0.45704, 0.52062, 0.62468, 0.79888, 1.0894, 1.5738", \
            "0.47807, 0.55174, 0.61727, 0.68075, 0.78437, 0.958, 1.2475, 1.7309", \
            "0.6658, 0.7648, 0.8409, 0.906, 1.0086, 1.1805, 1.4688, 1.951" \
          );
        }
        fall_transition (delay_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.02578, 0.07081, 0.14545, 0.228, 0.36547, 0.59606, 0.98054, 1.6214", \
            "0.02577, 0.07082, 0.14546, 0.22801, 0.36547, 0.59606, 0.98054, 1.6214", \
            "0.0258, 0.07086, 0.14546, 0.22801, 0.36547, 0.59606, 0.98054, 1.6214", \
            "0.02613, 0.07099, 0.14549, 0.22801, 0.36547, 0.59606, 0.98056, 1.6214", \
            "0.03361, 0.07355, 0.1461, 0.22816, 0.36548, 0.59606, 0.9805, 1.6214", \
            "0.04962, 0.08451, 0.15188, 0.23116, 0.36668, 0.59631, 0.9805, 1.6214", \
            "0.07773, 0.10779, 0.16624, 0.24071, 0.37259, 0.5997, 0.9821, 1.6217", \
            "0.124, 0.1537, 0.2001, 0.2638, 0.3865, 0.6082, 0.988, 1.6253" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0144399, 0.0158183, 0.0163058, 0.0164656, 0.0165412, 0.0165962, 0.0166209, 0.0166424", \
            "0.014289, 0.0156185, 0.0161211, 0.0162906, 0.0163889, 0.0164471, 0.0164805, 0.0164912", \
            "0.0141497, 0.0153486, 0.0158619, 0.0160649, 0.0161988, 0.0162808, 0.0163293, 0.0163508", \
            "0.0139598, 0.0150074, 0.0155379, 0.0157819, 0.0159741, 0.0160994, 0.0161781, 0.0162212", \
            "0.0138038, 0.0146604, 0.0151815, 0.0154568, 0.0156912, 0.0158704, 0.0159945, 0.0160699", \
            "0.013791, 0.0144245, 0.0148985, 0.0151825, 0.0154535, 0.0156857, 0.0158649, 0.0159835", \
            "0.0141193, 0.014395, 0.0147882, 0.0150561, 0.0153325, 0.0156035, 0.0158324, 0.016005", \
            "0.0152261, 0.0148144, 0.0150829, 0.0153043, 0.0155613, 0.0158367, 0.0161023, 0.0163181" \
          );
        }
        fall_power (energy_hfo_clkbuf_6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.054, 0.1404, 0.234, 0.3888, 0.648, 1.08, 1.8");
          values ( \
            "0.0197666, 0.021413, 0.0218653, 0.0219814, 0.0220691, 0.0221194, 0.0221483, 0.0221661", \
            "0.019643, 0.0212241, 0.0217085, 0.0218545, 0.0219382, 0.0219938, 0.0220246, 0.0220425", \
            "0.0195026, 0.0209228, 0.0214608, 0.0216518, 0.0217729, 0.02185, 0.0218963, 0.0219179", \
            "0.0192892, 0.0205415, 0.0211384, 0.0213893, 0.021566, 0.0216846, 0.0217579, 0.0218026", \
            "0.0191161, 0.0201598, 0.0207744, 0.0210803, 0.0213234, 0.0214993, 0.0216158, 0.0216899", \
            "0.0190915, 0.0198639, 0.0204447, 0.0207787, 0.0210768, 0.0213166, 0.02149, 0.0216069", \
            "0.0193722, 0.019772, 0.0202657, 0.0205913, 0.0209199, 0.0212174, 0.0214531, 0.0216237", \
            "0.0203542, 0.0201157, 0.0204669, 0.0207478, 0.0210645, 0.0213864, 0.021675, 0.0219045" \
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
        cell_rise (delay_hfo_invhs_4) {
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
        rise_transition (delay_hfo_invhs_4) {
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
        cell_fall (delay_hfo_invhs_4) {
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
        fall_transition (delay_hfo_invhs_4) {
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
        rise_power (energy_hfo_invhs_4) {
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
        fall_power (energy_hfo_invhs_4) {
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
