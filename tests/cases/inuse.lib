library (inuse_case) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (wa_rbuf_2) {
    area : 10.8864;
    leakage_power () {
      value : 180;
      when : "!A";
    }
    leakage_power () {
      value : 90;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0045;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0077;
    }
    pin (X) {
      direction : "output";
      function : "A";
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.078");
          values ("0.0101, 0.0102", "0.0103, 0.0100");
        }
        fall_power (energy) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.078");
          values ("0.0141, 0.0142", "0.0143, 0.0180");
        }
      }
    }
  }
}
