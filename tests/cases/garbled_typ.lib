library (erdal_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (erdal_buf_1) {
    pin (A) { direction : input; capacitance : 0.003; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output
      function : "A";
    }
  }
}
