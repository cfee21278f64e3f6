library (unclosed) {
  default_operating_conditions : typ_3p30V_25C;
  cell (ebtaper_inv_1) {
    area : 14.5152;
