library (erdal_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.010, 0.020, 0.040");
    index_2 ("0.005, 0.020, 0.050, 0.100");
  }
  lu_table_template (load_4) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.045, 0.120");
  }
  cell (erdal_buf_1) {
    pin (VCS) { direction : input; }
    pin (VBB) { direction : input; }
    pin (A) { direction : input; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_4x4) {
          index_1 ("0.005, 0.012, 0.030, 0.075");
          index_2 ("0.005, 0.015, 0.045, 0.120");
          values ("0.0142, 0.0168, 0.0241, 0.0427", "0.0150, 0.0175, 0.0249, 0.0436", "0.0173, 0.0199, 0.0272, 0.0458", "0.0226, 0.0251, 0.0325, 0.0510");
        }
        cell_fall (scalar) { values ("0.02365"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) {
          index_1 ("0.005, 0.012, 0.030, 0.075");
          index_2 ("0.005, 0.015, 0.045, 0.120");
          values ("0.0147, 0.0173, 0.0246, 0.0432", "0.0155, 0.0180, 0.0254, 0.0441", "0.0178, 0.0204, 0.0277, 0.0463", "0.0231, 0.0256, 0.0330, 0.0515");
        }
        cell_fall (scalar) { values ("0.02415"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (load_4) { values ("0.0161, 0.0184, 0.0253, 0.0439"); }
        cell_fall (load_4) { values ("0.0152, 0.0176, 0.0245, 0.0420"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (load_4) { values ("0.0166, 0.0189, 0.0258, 0.0444"); }
        cell_fall (load_4) { values ("0.0157, 0.0181, 0.0250, 0.0425"); }
      }
    }
  }
}
