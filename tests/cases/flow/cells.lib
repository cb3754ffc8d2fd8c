library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      max_transition : 2.507;
      capacitance : 0.00287;
      rise_capacitance : 0.0029;
    }
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
  }
  cell (sg13g2_nor2_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.00304;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00292;
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.00277;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00201;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00349;
    }
    pin (Q) {
      direction : "output";
    }
  }
}
