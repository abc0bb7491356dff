/* as inside.lib, but hfo_buf_6 rise 10.1 % below the bench */
library (hfo_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (hfo_inv_3) {
    pin (A) {
      direction : "input";
      capacitance : 0.007;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.013469355, 0.013469355", \
            "0.013469355, 0.013469355" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "-0.00098957257, -0.00098957257", \
            "-0.00098957257, -0.00098957257" \
          );
        }
      }
    }
  }
  cell (hfo_invhs_4) {
    pin (A) {
      direction : "input";
      capacitance : 0.007;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.0125017404, 0.0125017404", \
            "0.0125017404, 0.0125017404" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "-0.00215660067, -0.00215660067", \
            "-0.00215660067, -0.00215660067" \
          );
        }
      }
    }
  }
  cell (hfo_buf_6) {
    pin (A) {
      direction : "input";
      capacitance : 0.007;
    }
    pin (X) {
      direction : "output";
      function : "A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.0217455694, 0.0217455694", \
            "0.0217455694, 0.0217455694" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.0291332223, 0.0291332223", \
            "0.0291332223, 0.0291332223" \
          );
        }
      }
    }
  }
  cell (hfo_clkbuf_6) {
    pin (A) {
      direction : "input";
      capacitance : 0.007;
    }
    pin (X) {
      direction : "output";
      function : "A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.023248301, 0.023248301", \
            "0.023248301, 0.023248301" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.026333563, 0.026333563", \
            "0.026333563, 0.026333563" \
          );
        }
      }
    }
  }
}
