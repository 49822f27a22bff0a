/* Datasheet tests: input capacitances of a slice and of its kit
   counterpart. sg13g2_inv_4 has no capacitance on A in the second library. */
library (datasheet_caps) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (slice_inv_x4) {
    pin (A) {
      direction : input;
      capacitance : 0.0105;
    }
  }
  cell (sg13g2_inv_4) {
    pin (A) {
      direction : input;
      capacitance : 0.0086;
    }
    pin (Y) {
      direction : output;
    }
  }
  cell (slice_oen) {
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (OE) {
      direction : input;
      capacitance : 0.0033;
    }
  }
  cell (sg13g2_buf_4) {
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (X) {
      direction : output;
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026;
    }
  }
  cell (sg13g2_nand2_2) {
    pin (A) {
      direction : input;
    }
  }
}
