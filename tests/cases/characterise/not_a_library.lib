cell (bw_inv_8) {
  area : 25.4016;
}
