library (erdal_typ) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (erdal_nand2_1) {
    pin (VCS) { direction : input; }
    pin (VBB) { direction : input; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A & B)"; }
  }
}
