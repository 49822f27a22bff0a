/* Verilog specify tests: 3 x 3 tables, every entry different. slice_rail is
   left out so that a missing cell can be tested. */
library (specify_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.09, 0.5");
    index_2 ("0.003, 0.01, 0.03");
  }
  cell (slice_inv_x4) {
    pin (A) {
      direction : input;
      capacitance : 0.011;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.09, 0.5");
          index_2 ("0.003, 0.01, 0.03");
          values ( \
            "0.101, 0.102, 0.103", \
            "0.104, 0.105, 0.106", \
            "0.107, 0.108, 0.109" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.09, 0.5");
          index_2 ("0.003, 0.01, 0.03");
          values ( \
            "0.301, 0.302, 0.303", \
            "0.304, 0.305, 0.306", \
            "0.307, 0.308, 0.309" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.11, 0.6");
          index_2 ("0.001, 0.008, 0.025");
          values ( \
            "0.201, 0.202, 0.203", \
            "0.204, 0.205, 0.206", \
            "0.207, 0.208, 0.209" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.11, 0.6");
          index_2 ("0.001, 0.008, 0.025");
          values ( \
            "0.401, 0.402, 0.403", \
            "0.404, 0.405, 0.406", \
            "0.407, 0.408, 0.409" \
          );
        }
      }
    }
    pin (c2p_en) {
      direction : input;
    }
    pin (p2c) {
      direction : input;
    }
  }
  cell (slice_nand2_x2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.121, 0.122, 0.123", "0.124, 0.125, 0.126", "0.127, 0.128, 0.129");
        }
        cell_fall (delay_3x3) {
          values ("0.221, 0.222, 0.223", "0.224, 0.225, 0.226", "0.227, 0.228, 0.229");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.131, 0.132, 0.133", "0.134, 0.135, 0.136", "0.137, 0.138, 0.139");
        }
        cell_fall (delay_3x3) {
          values ("0.231, 0.232, 0.233", "0.234, 0.235, 0.236", "0.237, 0.238, 0.239");
        }
      }
    }
    pin (p2c) {
      direction : input;
    }
  }
  cell (slice_tap) {
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
    pin (p2c) {
      direction : input;
    }
  }
}
