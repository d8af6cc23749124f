/* a selection that covers only small blocks */
library (wireload) {
  capacitive_load_unit (1,pf);
  default_wire_load_mode : "top";
  default_wire_load : "short";
  default_wire_load_selection : "by_area";
  wire_load ("short") {
    capacitance : 0.0002;
    slope : 5;
    fanout_length (1, 10);
    fanout_length (3, 40);
  }
  wire_load ("long") {
    capacitance : 0.0003;
    slope : 20;
    fanout_length (1, 30);
    fanout_length (3, 90);
  }
  wire_load_selection ("by_area") {
    wire_load_from_area (0, 20, "short");
    
  }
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
