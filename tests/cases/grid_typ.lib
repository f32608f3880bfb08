/* Characteriser's index: 5, 12, 30, 75 ps by 5, 15, 45, 120 fF, with distinct entries */
library (erdal_typ) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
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
  operating_conditions (typ) { process : 1; voltage : 3.3; temperature : 27; }
  default_operating_conditions : typ;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 12, 30, 75");
    index_2 ("5, 15, 45, 120");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 12, 30, 75");
    index_2 ("5, 12, 30, 75");
  }
  cell (erdal_bias_1) {
    area : 482.6304;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : output; }
    pin (VBB) { direction : output; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 1; }
    pin (VBB) { direction : input; capacitance : 1; }
    pin (A) { direction : input; capacitance : 3; }
    pin (A_N) { direction : input; capacitance : 3; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) {
          values ("14.2, 16.8, 24.1, 42.7", \
                  "15.0, 17.5, 24.9, 43.6", \
                  "17.3, 19.9, 27.2, 45.8", \
                  "22.6, 25.1, 32.5, 51.0");
        }
        cell_fall (delay_4x4) {
          values ("13.6, 15.9, 22.8, 40.1", \
                  "14.5, 16.7, 23.6, 41.0", \
                  "16.9, 19.2, 26.0, 43.3", \
                  "22.0, 24.4, 31.3, 48.6");
        }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("14.4, 17.0, 24.3, 42.9", "15.2, 17.7, 25.1, 43.8", "17.5, 20.1, 27.4, 46.0", "22.8, 25.3, 32.7, 51.2"); }
        cell_fall (delay_4x4) { values ("13.8, 16.1, 23.0, 40.3", "14.7, 16.9, 23.8, 41.2", "17.1, 19.4, 26.2, 43.5", "22.2, 24.6, 31.5, 48.8"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 643.5072;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 1; }
    pin (VBB) { direction : input; capacitance : 1; }
    pin (A) { direction : input; capacitance : 3; }
    pin (B) { direction : input; capacitance : 3; }
    pin (Y) {
      direction : output;
      function : "(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("18.1, 20.6, 28.0, 46.4", "18.9, 21.4, 28.8, 47.3", "21.2, 23.8, 31.1, 49.5", "26.5, 29.0, 36.4, 54.9"); }
        cell_fall (delay_4x4) { values ("17.5, 19.8, 26.7, 44.0", "18.4, 20.6, 27.5, 44.9", "20.8, 23.1, 29.9, 47.2", "25.9, 28.3, 35.2, 52.5"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("19.1, 21.6, 29.0, 47.4", "19.9, 22.4, 29.8, 48.3", "22.2, 24.8, 32.1, 50.5", "27.5, 30.0, 37.4, 55.9"); }
        cell_fall (delay_4x4) { values ("18.5, 20.8, 27.7, 45.0", "19.4, 21.6, 28.5, 45.9", "21.8, 24.1, 30.9, 48.2", "26.9, 29.3, 36.2, 53.5"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("18.3, 20.8, 28.2, 46.6", "19.1, 21.6, 29.0, 47.5", "21.4, 24.0, 31.3, 49.7", "26.7, 29.2, 36.6, 55.1"); }
        cell_fall (delay_4x4) { values ("17.7, 20.0, 26.9, 44.2", "18.6, 20.8, 27.7, 45.1", "21.0, 23.3, 30.1, 47.4", "26.1, 28.5, 35.4, 52.7"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("19.3, 21.8, 29.2, 47.6", "20.1, 22.6, 30.0, 48.5", "22.4, 25.0, 32.3, 50.7", "27.7, 30.2, 37.6, 56.1"); }
        cell_fall (delay_4x4) { values ("18.7, 21.0, 27.9, 45.2", "19.6, 21.8, 28.7, 46.1", "22.0, 24.3, 31.1, 48.4", "27.1, 29.5, 36.4, 53.7"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 1; }
    pin (VBB) { direction : input; capacitance : 1; }
    pin (D) {
      direction : input;
      capacitance : 3;
      /* setup: rise table greatest (7.5 ps), hold: fall table greatest (4.5 ps) */
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) { values ("4.0, 5.5, 6.0, 5.0", "4.5, 7.5, 6.5, 5.5", "3.5, 6.0, 6.5, 4.0", "2.5, 3.0, 4.5, 3.5"); }
        fall_constraint (constraint_4x4) { values ("3.0, 4.5, 5.0, 4.0", "3.5, 5.0, 5.5, 4.5", "2.5, 5.0, 6.25, 3.0", "1.5, 2.0, 3.5, 2.5"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) { values ("1.0, 2.0, 1.5, 0.5", "1.5, 2.5, 2.5, 1.0", "0.5, 2.5, 2.0, 0.0", "-0.5, 1.0, 3.0, -1.0"); }
        fall_constraint (constraint_4x4) { values ("2.0, 3.0, 2.5, 1.5", "2.5, 3.5, 3.5, 2.0", "1.5, 3.5, 3.0, 4.5", "0.5, 2.0, 1.5, 0.0"); }
      }
    }
    pin (D_N) { direction : input; capacitance : 3; }
    pin (CLK) { direction : input; capacitance : 3; clock : true; }
    pin (CLK_N) { direction : input; capacitance : 3; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) { values ("21.1, 23.7, 31.0, 49.6", "21.9, 24.4, 31.8, 50.5", "24.2, 26.8, 34.1, 52.7", "29.5, 32.0, 39.4, 57.9"); }
        cell_fall (delay_4x4) { values ("20.5, 22.8, 29.7, 47.0", "21.4, 23.6, 30.5, 47.9", "23.8, 26.1, 32.9, 50.2", "28.9, 31.3, 38.2, 55.5"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_4x4) { values ("24.6, 27.2, 34.5, 53.1", "25.4, 27.9, 35.3, 54.0", "27.7, 30.3, 37.6, 56.2", "33.0, 35.5, 42.9, 61.4"); }
        cell_fall (delay_4x4) { values ("24.0, 26.3, 33.2, 50.5", "24.9, 27.1, 34.0, 51.4", "27.3, 29.6, 36.4, 53.7", "32.4, 34.8, 41.7, 59.0"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) { values ("21.3, 23.9, 31.2, 49.8", "22.1, 24.6, 32.0, 50.7", "24.4, 27.0, 34.3, 52.9", "29.7, 32.2, 39.6, 58.1"); }
        cell_fall (delay_4x4) { values ("20.7, 23.0, 29.9, 47.2", "21.6, 23.8, 30.7, 48.1", "24.0, 26.3, 33.1, 50.4", "29.1, 31.5, 38.4, 55.7"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_4x4) { values ("24.8, 27.4, 34.7, 53.3", "25.6, 28.1, 35.5, 54.2", "27.9, 30.5, 37.8, 56.4", "33.2, 35.7, 43.1, 61.6"); }
        cell_fall (delay_4x4) { values ("24.2, 26.5, 33.4, 50.7", "25.1, 27.3, 34.2, 51.6", "27.5, 29.8, 36.6, 53.9", "32.6, 35.0, 41.9, 59.2"); }
        rise_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
        fall_transition (delay_4x4) { values ("9, 14, 30, 72", "10, 15, 31, 73", "12, 17, 33, 75", "18, 22, 38, 80"); }
      }
    }
  }
}
