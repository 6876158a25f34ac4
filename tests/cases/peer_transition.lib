library (peer_transition) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (fall_steepest) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.10", "0.5, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.05", "0.5, 0.6");
        }
      }
      timing () {
        related_pin : "B";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.06", "0.5, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.14", "0.5, 0.6");
        }
      }
    }
  }
  cell (rise_steepest) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.14", "0.5, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.06", "0.5, 0.6");
        }
      }
      timing () {
        related_pin : "B";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.05", "0.5, 0.6");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.10", "0.5, 0.6");
        }
      }
    }
  }
  cell (weak) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.02, 0.52", "0.5, 1.0");
        }
      }
    }
  }
  cell (no_transition) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (garbled) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.001, 0.05, 0.101");
          values ("0.02, 0.52", "0.5, 1.0");
        }
      }
    }
  }
}
