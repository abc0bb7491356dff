/* rise and fall power of ramp-driven ngspice runs at typ_1p20V_25C, on a 2x2 grid around the energy bench's point, with fall_power doubled */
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
            "0.0122558, 0.0122668", \
            "0.0120722, 0.0121162" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "-0.001777698, -0.00176148", \
            "-0.00205388, -0.001986572" \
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
            "0.0113681, 0.0113698", \
            "0.0113401, 0.011348" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "-0.00389022, -0.0038675", \
            "-0.00431678, -0.00421718" \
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
            "0.0242696, 0.0243267", \
            "0.0235043, 0.0236161" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.06468918, 0.0647973", \
            "0.06338984, 0.06357414" \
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
            "0.0212112, 0.0212564", \
            "0.0205162, 0.0206002" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.4, 0.5");
          values ( \
            "0.05845712, 0.05854548", \
            "0.05722388, 0.05739274" \
          );
        }
      }
    }
  }
}
