library (broken) {
  time_unit : "1ns";
  cell (half) {
    area : 2;
    pin (A) {
      direction : input;
    }
  }
