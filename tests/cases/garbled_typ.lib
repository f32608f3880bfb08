library (erdal_typ) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (erdal_buf_1) {
    pin (A) { direction : input; capacitance : 3; }
    pin (Y) {
      direction : output
      function : "A";
    }
  }
}
