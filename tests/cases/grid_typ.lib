/* Characteriser's index: 0.005, 0.012, 0.030, 0.075 ns by 0.005, 0.015, 0.045, 0.120 pF, with distinct
   entries. Each complement arc's delays are 0.5 ps longer than its true pin's, unlike the
   characteriser's, so that a path read from the wrong group is caught. */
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
  operating_conditions (typ) { process : 1; voltage : 3.3; temperature : 27; }
  default_operating_conditions : typ;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.012, 0.030, 0.075");
    index_2 ("0.005, 0.015, 0.045, 0.120");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.012, 0.030, 0.075");
    index_2 ("0.005, 0.012, 0.030, 0.075");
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
        cell_rise (delay_4x4) {
          values ("0.0142, 0.0168, 0.0241, 0.0427", \
                  "0.0150, 0.0175, 0.0249, 0.0436", \
                  "0.0173, 0.0199, 0.0272, 0.0458", \
                  "0.0226, 0.0251, 0.0325, 0.0510");
        }
        cell_fall (delay_4x4) {
          values ("0.0136, 0.0159, 0.0228, 0.0401", \
                  "0.0145, 0.0167, 0.0236, 0.0410", \
                  "0.0169, 0.0192, 0.0260, 0.0433", \
                  "0.0220, 0.0244, 0.0313, 0.0486");
        }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("0.0147, 0.0173, 0.0246, 0.0432", "0.0155, 0.0180, 0.0254, 0.0441", "0.0178, 0.0204, 0.0277, 0.0463", "0.0231, 0.0256, 0.0330, 0.0515"); }
        cell_fall (delay_4x4) { values ("0.0141, 0.0164, 0.0233, 0.0406", "0.0150, 0.0172, 0.0241, 0.0415", "0.0174, 0.0197, 0.0265, 0.0438", "0.0225, 0.0249, 0.0318, 0.0491"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("0.0144, 0.0170, 0.0243, 0.0429", "0.0152, 0.0177, 0.0251, 0.0438", "0.0175, 0.0201, 0.0274, 0.0460", "0.0228, 0.0253, 0.0327, 0.0512"); }
        cell_fall (delay_4x4) { values ("0.0138, 0.0161, 0.0230, 0.0403", "0.0147, 0.0169, 0.0238, 0.0412", "0.0171, 0.0194, 0.0262, 0.0435", "0.0222, 0.0246, 0.0315, 0.0488"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("0.0149, 0.0175, 0.0248, 0.0434", "0.0157, 0.0182, 0.0256, 0.0443", "0.0180, 0.0206, 0.0279, 0.0465", "0.0233, 0.0258, 0.0332, 0.0517"); }
        cell_fall (delay_4x4) { values ("0.0143, 0.0166, 0.0235, 0.0408", "0.0152, 0.0174, 0.0243, 0.0417", "0.0176, 0.0199, 0.0267, 0.0440", "0.0227, 0.0251, 0.0320, 0.0493"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 643.5072;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 0.001; }
    pin (VBB) { direction : input; capacitance : 0.001; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("0.0181, 0.0206, 0.0280, 0.0464", "0.0189, 0.0214, 0.0288, 0.0473", "0.0212, 0.0238, 0.0311, 0.0495", "0.0265, 0.0290, 0.0364, 0.0549"); }
        cell_fall (delay_4x4) { values ("0.0175, 0.0198, 0.0267, 0.0440", "0.0184, 0.0206, 0.0275, 0.0449", "0.0208, 0.0231, 0.0299, 0.0472", "0.0259, 0.0283, 0.0352, 0.0525"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_4x4) { values ("0.0191, 0.0216, 0.0290, 0.0474", "0.0199, 0.0224, 0.0298, 0.0483", "0.0222, 0.0248, 0.0321, 0.0505", "0.0275, 0.0300, 0.0374, 0.0559"); }
        cell_fall (delay_4x4) { values ("0.0185, 0.0208, 0.0277, 0.0450", "0.0194, 0.0216, 0.0285, 0.0459", "0.0218, 0.0241, 0.0309, 0.0482", "0.0269, 0.0293, 0.0362, 0.0535"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("0.0183, 0.0208, 0.0282, 0.0466", "0.0191, 0.0216, 0.0290, 0.0475", "0.0214, 0.0240, 0.0313, 0.0497", "0.0267, 0.0292, 0.0366, 0.0551"); }
        cell_fall (delay_4x4) { values ("0.0177, 0.0200, 0.0269, 0.0442", "0.0186, 0.0208, 0.0277, 0.0451", "0.0210, 0.0233, 0.0301, 0.0474", "0.0261, 0.0285, 0.0354, 0.0527"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x4) { values ("0.0193, 0.0218, 0.0292, 0.0476", "0.0201, 0.0226, 0.0300, 0.0485", "0.0224, 0.0250, 0.0323, 0.0507", "0.0277, 0.0302, 0.0376, 0.0561"); }
        cell_fall (delay_4x4) { values ("0.0187, 0.0210, 0.0279, 0.0452", "0.0196, 0.0218, 0.0287, 0.0461", "0.0220, 0.0243, 0.0311, 0.0484", "0.0271, 0.0295, 0.0364, 0.0537"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 0.001; }
    pin (VBB) { direction : input; capacitance : 0.001; }
    pin (D) {
      direction : input;
      capacitance : 0.003;
      complementary_pin : "D_N";
      /* setup: rise table greatest (7.5 ps), hold: fall table greatest (4.5 ps) */
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) { values ("0.0040, 0.0055, 0.0060, 0.0050", "0.0045, 0.0075, 0.0065, 0.0055", "0.0035, 0.0060, 0.0065, 0.0040", "0.0025, 0.0030, 0.0045, 0.0035"); }
        fall_constraint (constraint_4x4) { values ("0.0030, 0.0045, 0.0050, 0.0040", "0.0035, 0.0050, 0.0055, 0.0045", "0.0025, 0.0050, 0.00625, 0.0030", "0.0015, 0.0020, 0.0035, 0.0025"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) { values ("0.0010, 0.0020, 0.0015, 0.0005", "0.0015, 0.0025, 0.0025, 0.0010", "0.0005, 0.0025, 0.0020, 0.0000", "-0.0005, 0.0010, 0.0030, -0.0010"); }
        fall_constraint (constraint_4x4) { values ("0.0020, 0.0030, 0.0025, 0.0015", "0.0025, 0.0035, 0.0035, 0.0020", "0.0015, 0.0035, 0.0030, 0.0045", "0.0005, 0.0020, 0.0015, 0.0000"); }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.003;
      /* D's tables with rise and fall swapped, each entry 0.5 ps longer: setup 8.0 ps, hold 5.0 ps */
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) { values ("0.0035, 0.0050, 0.0055, 0.0045", "0.0040, 0.0055, 0.0060, 0.0050", "0.0030, 0.0055, 0.00675, 0.0035", "0.0020, 0.0025, 0.0040, 0.0030"); }
        fall_constraint (constraint_4x4) { values ("0.0045, 0.0060, 0.0065, 0.0055", "0.0050, 0.0080, 0.0070, 0.0060", "0.0040, 0.0065, 0.0070, 0.0045", "0.0030, 0.0035, 0.0050, 0.0040"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) { values ("0.0025, 0.0035, 0.0030, 0.0020", "0.0030, 0.0040, 0.0040, 0.0025", "0.0020, 0.0040, 0.0035, 0.0050", "0.0010, 0.0025, 0.0020, 0.0005"); }
        fall_constraint (constraint_4x4) { values ("0.0015, 0.0025, 0.0020, 0.0010", "0.0020, 0.0030, 0.0030, 0.0015", "0.0010, 0.0030, 0.0025, 0.0005", "0.0000, 0.0015, 0.0035, -0.0005"); }
      }
    }
    pin (CLK) { direction : input; capacitance : 0.003; complementary_pin : "CLK_N"; clock : true; }
    pin (CLK_N) { direction : input; capacitance : 0.003; clock : true; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) { values ("0.0211, 0.0237, 0.0310, 0.0496", "0.0219, 0.0244, 0.0318, 0.0505", "0.0242, 0.0268, 0.0341, 0.0527", "0.0295, 0.0320, 0.0394, 0.0579"); }
        cell_fall (delay_4x4) { values ("0.0205, 0.0228, 0.0297, 0.0470", "0.0214, 0.0236, 0.0305, 0.0479", "0.0238, 0.0261, 0.0329, 0.0502", "0.0289, 0.0313, 0.0382, 0.0555"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_4x4) { values ("0.0246, 0.0272, 0.0345, 0.0531", "0.0254, 0.0279, 0.0353, 0.0540", "0.0277, 0.0303, 0.0376, 0.0562", "0.0330, 0.0355, 0.0429, 0.0614"); }
        cell_fall (delay_4x4) { values ("0.0240, 0.0263, 0.0332, 0.0505", "0.0249, 0.0271, 0.0340, 0.0514", "0.0273, 0.0296, 0.0364, 0.0537", "0.0324, 0.0348, 0.0417, 0.0590"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_4x4) { values ("0.0251, 0.0277, 0.0350, 0.0536", "0.0259, 0.0284, 0.0358, 0.0545", "0.0282, 0.0308, 0.0381, 0.0567", "0.0335, 0.0360, 0.0434, 0.0619"); }
        cell_fall (delay_4x4) { values ("0.0245, 0.0268, 0.0337, 0.0510", "0.0254, 0.0276, 0.0345, 0.0519", "0.0278, 0.0301, 0.0369, 0.0542", "0.0329, 0.0353, 0.0422, 0.0595"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) { values ("0.0213, 0.0239, 0.0312, 0.0498", "0.0221, 0.0246, 0.0320, 0.0507", "0.0244, 0.0270, 0.0343, 0.0529", "0.0297, 0.0322, 0.0396, 0.0581"); }
        cell_fall (delay_4x4) { values ("0.0207, 0.0230, 0.0299, 0.0472", "0.0216, 0.0238, 0.0307, 0.0481", "0.0240, 0.0263, 0.0331, 0.0504", "0.0291, 0.0315, 0.0384, 0.0557"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_4x4) { values ("0.0248, 0.0274, 0.0347, 0.0533", "0.0256, 0.0281, 0.0355, 0.0542", "0.0279, 0.0305, 0.0378, 0.0564", "0.0332, 0.0357, 0.0431, 0.0616"); }
        cell_fall (delay_4x4) { values ("0.0242, 0.0265, 0.0334, 0.0507", "0.0251, 0.0273, 0.0342, 0.0516", "0.0275, 0.0298, 0.0366, 0.0539", "0.0326, 0.0350, 0.0419, 0.0592"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_4x4) { values ("0.0253, 0.0279, 0.0352, 0.0538", "0.0261, 0.0286, 0.0360, 0.0547", "0.0284, 0.0310, 0.0383, 0.0569", "0.0337, 0.0362, 0.0436, 0.0621"); }
        cell_fall (delay_4x4) { values ("0.0247, 0.0270, 0.0339, 0.0512", "0.0256, 0.0278, 0.0347, 0.0521", "0.0280, 0.0303, 0.0371, 0.0544", "0.0331, 0.0355, 0.0424, 0.0597"); }
        rise_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
        fall_transition (delay_4x4) { values ("0.009, 0.014, 0.030, 0.072", "0.010, 0.015, 0.031, 0.073", "0.012, 0.017, 0.033, 0.075", "0.018, 0.022, 0.038, 0.080"); }
      }
    }
  }
}
