library (erdal_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (erdal_nand2_1) {
    pin (VCS) { direction : input; }
    pin (VBB) { direction : input; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A & B)"; }
  }
}
