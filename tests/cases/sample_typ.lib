library (erdal_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 27;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.1;
  operating_conditions (typ) { process : 1; voltage : 3.3; temperature : 27; }
  default_operating_conditions : typ;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.010, 0.020, 0.040");
    index_2 ("0.005, 0.020, 0.050, 0.100");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.040");
    index_2 ("0.005, 0.040");
  }
  cell (erdal_bias_1) {
    area : 482.6304;
    dont_use : true;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () { value : 5000000000; }
    pin (VCS) { direction : output; }
    pin (VBB) { direction : output; }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () { value : 9000000000; }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 0.001; }
    pin (VBB) { direction : input; capacitance : 0.001; }
    pin (D) { direction : input; capacitance : 0.003; complementary_pin : "D_N";
      timing () { related_pin : "CLK"; timing_type : setup_falling; rise_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } fall_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling; rise_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } fall_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } }
    }
    pin (D_N) { direction : input; capacitance : 0.003;
      timing () { related_pin : "CLK"; timing_type : setup_falling; rise_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } fall_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling; rise_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } fall_constraint (constraint_2x2) { values ("0.005, 0.005", "0.005, 0.005"); } }
    }
    pin (CLK) { direction : input; capacitance : 0.003; complementary_pin : "CLK_N"; clock : true; }
    pin (CLK_N) { direction : input; capacitance : 0.003; clock : true; }
    pin (Q) { direction : output; function : "IQ";
      timing () { related_pin : "D"; timing_sense : positive_unate; timing_type : combinational;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } }
      timing () { related_pin : "CLK"; timing_sense : non_unate; timing_type : rising_edge;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } }
      timing () { related_pin : "CLK_N"; timing_sense : non_unate; timing_type : falling_edge;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } }
    }
    pin (Q_N) { direction : output; function : "IQN";
      timing () { related_pin : "D"; timing_sense : negative_unate; timing_type : combinational;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } }
      timing () { related_pin : "CLK"; timing_sense : non_unate; timing_type : rising_edge;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } }
      timing () { related_pin : "CLK_N"; timing_sense : non_unate; timing_type : falling_edge;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); } }
    }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () { value : 9000000000; }
    pin (VCS) { direction : input; capacitance : 0.001; }
    pin (VBB) { direction : input; capacitance : 0.001; }
    pin (A) { direction : input; capacitance : 0.003; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        cell_fall (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        rise_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
        fall_transition (delay_4x4) { values ("0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013", "0.010, 0.011, 0.012, 0.013"); }
      }
    }
  }
}
