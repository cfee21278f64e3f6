/* Sanity case: a library of one tap cell, so there is no table to check */
library (case_tap_only) {
  cell (case_tap) {
    area : 1.5;
    dont_touch : true;
    dont_use : true;
  }
}
