library (erdal_typ) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40");
    index_2 ("5, 20, 50, 100");
  }
  lu_table_template (load_4) {
    variable_1 : total_output_net_capacitance;
    index_1 ("5, 15, 45, 120");
  }
  cell (erdal_buf_1) {
    pin (VCS) { direction : input; }
    pin (VBB) { direction : input; }
    pin (A) { direction : input; }
    pin (A_N) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_4x4) {
          index_1 ("5, 12, 30, 75");
          index_2 ("5, 15, 45, 120");
          values ("14.2, 16.8, 24.1, 42.7", "15.0, 17.5, 24.9, 43.6", "17.3, 19.9, 27.2, 45.8", "22.6, 25.1, 32.5, 51.0");
        }
        cell_fall (scalar) { values ("23.65"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (load_4) { values ("16.1, 18.4, 25.3, 43.9"); }
        cell_fall (load_4) { values ("15.2, 17.6, 24.5, 42.0"); }
      }
    }
  }
}
