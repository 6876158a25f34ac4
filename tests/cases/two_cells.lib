library (two_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.0");
    index_2 ("0.001, 0.02, 0.1");
  }
  cell (wa_rbuf_2) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.25, 0.29", \
                  "0.31, 0.32, 0.33");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.06, 0.07, 0.08", \
                  "0.12, 0.15, 0.18", \
                  "0.26, 0.27, 0.28");
        }
      }
    }
  }
  cell (xor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.41, 0.5", "0.6, 0.7, 0.8");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.37, 0.5", "0.6, 0.7, 0.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.43, 0.5", "0.6, 0.7, 0.8");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.0");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.39, 0.5", "0.6, 0.7, 0.8");
        }
      }
    }
  }
}
