/* a made-up Liberty in the kit's units: one inverter on a 2 by 2 grid */
library (nokit_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_2) {
    area : 7.2576;
    leakage_power () {
      value : 200;
      when : "A&!Y";
    }
    leakage_power () {
      value : 100;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.6");
          values ( \
            "0.02, 0.8", \
            "0.10, 1.0" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.6");
          values ("0.01, 1.2", "0.2, 1.4");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.6");
          values ("0.02, 0.7", "0.12, 0.9");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.6");
          values ("0.01, 0.9", "0.2, 1.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.6");
          values ("0.003, 0.003", "0.010, 0.008");
        }
        fall_power (POWER_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.6");
          values ("0.001, 0.001", "0.010, 0.008");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0057;
    }
  }
}
