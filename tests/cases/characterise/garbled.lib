library (bulwarc_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (bw_inv_8) {
    area : 25.4016;
    pin (A) {
      direction : input
