/* A level group as the characteriser wrote it before its inputs took recognition thresholds: the U
   inputs' drive levels stand as vil and vih. */
library (levels_case) {
  time_unit : "1ns";
  input_voltage (level_U) {
    vil : 3.000;
    vih : 3.300;
    vimin : 0;
    vimax : 3.3;
  }
  output_voltage (level_U) {
    vol : 3.100;
    voh : 3.200;
    vomin : 0;
    vomax : 3.3;
  }
}
