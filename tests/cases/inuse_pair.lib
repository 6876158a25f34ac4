library (cases) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  cell (wa_pair_1) {
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 20;
      when : "!A&B";
    }
    leakage_power () {
      value : 40;
      when : "A&!B";
    }
    leakage_power () {
      value : 80;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.001;
      fall_capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
      rise_capacitance : 0.002;
      fall_capacitance : 0.006;
    }
    pin (X) {
      direction : "output";
      function : "A&B";
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (energy) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.005, 0.006", "0.007, 0.008");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040");
        }
        fall_power (energy) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.050, 0.060", "0.070, 0.080");
        }
      }
    }
  }
}
