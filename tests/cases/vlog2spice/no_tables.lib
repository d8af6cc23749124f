/* cells without any wire-load table */
library (wireload) {
  capacitive_load_unit (1,pf);
  default_wire_load_mode : "top";
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 6;
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
}
