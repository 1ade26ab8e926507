library (inv_1_hv_slow) {
  delay_model : table_lookup;
  cell (inv_1_hv) {
    area : 9.6768;
