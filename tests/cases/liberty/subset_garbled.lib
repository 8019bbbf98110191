/*
  Hand-written for the subset tests. The area of buf_x1 lacks its semicolon.
*/
library (subset_garbled) {
  time_unit : "1ns";
  cell (inv_x1) {
    area : 5.4;
  }
  cell (buf_x1) {
    area : 7.2
  }
}
