/* Written by python -m erdal.characterize; do not edit. */
library (erdal_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_voltage : 3.135;
  nom_temperature : 125;
  operating_conditions (slow) { process : 1; voltage : 3.135; temperature : 125; }
  default_operating_conditions : slow;
  voltage_map (VCC, 3.135);
  voltage_map (VEE, 0);
  input_voltage (level_L) {
    vil : 2.095;
    vih : 2.175;
    vimin : 0;
    vimax : 3.135;
  }
  input_voltage (level_U) {
    vil : 2.935;
    vih : 3.035;
    vimin : 0;
    vimax : 3.135;
  }
  output_voltage (level_L) {
    vol : 2.095;
    voh : 2.175;
    vomin : 0;
    vomax : 3.135;
  }
  output_voltage (level_U) {
    vol : 2.935;
    voh : 3.035;
    vomin : 0;
    vomax : 3.135;
  }
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.150000;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005000, 0.012000, 0.030000, 0.075000");
    index_2 ("0.005000, 0.015000, 0.045000, 0.120000");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005000, 0.075000");
    index_2 ("0.005000, 0.075000");
  }
  cell (erdal_bias_1) {
    area : 482.6304;
    dont_touch : true;
    cell_leakage_power : 6524820632;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : output; capacitance : 0.010055; }
    pin (VBB) { direction : output; capacitance : 0.010664; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    cell_leakage_power : 6036407575;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A & !A_N";
      value : 6036407412;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 6036407739;
    }
    pin (VCS) { direction : input; capacitance : 0.011720; }
    pin (VBB) { direction : input; capacitance : 0.010994; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.010512;
      complementary_pin : "A_N";
      internal_power () {
        rise_power (scalar) { values ("-0.000240"); }
        fall_power (scalar) { values ("0.000411"); }
      }
    }
    pin (A_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.010231;
    }
    pin (Y) {
      direction : output;
      output_voltage : level_L;
      function : "A";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004058, 0.005102, 0.007445, 0.011712", \
            "0.004529, 0.005492, 0.007811, 0.012152", \
            "0.005333, 0.006389, 0.008937, 0.013608", \
            "0.006294, 0.007354, 0.010231, 0.016042" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005697, 0.006051, 0.007853, 0.012991", \
            "0.009061, 0.009128, 0.010146, 0.014433", \
            "0.015291, 0.015372, 0.016205, 0.019462", \
            "0.032658, 0.032566, 0.032791, 0.035023" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005033, 0.007079, 0.014701, 0.034558", \
            "0.005384, 0.007184, 0.013833, 0.033558", \
            "0.005390, 0.006923, 0.012344, 0.030046", \
            "0.004849, 0.006122, 0.010502, 0.024191" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003951, 0.006903, 0.017683, 0.044422", \
            "0.006007, 0.007586, 0.017168, 0.044447", \
            "0.012437, 0.012998, 0.018416, 0.043686", \
            "0.030029, 0.030120, 0.031870, 0.046483" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004058, 0.005102, 0.007445, 0.011712", \
            "0.004529, 0.005492, 0.007811, 0.012152", \
            "0.005333, 0.006389, 0.008937, 0.013608", \
            "0.006294, 0.007354, 0.010231, 0.016042" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005697, 0.006051, 0.007853, 0.012991", \
            "0.009061, 0.009128, 0.010146, 0.014433", \
            "0.015291, 0.015372, 0.016205, 0.019462", \
            "0.032658, 0.032566, 0.032791, 0.035023" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005033, 0.007079, 0.014701, 0.034558", \
            "0.005384, 0.007184, 0.013833, 0.033558", \
            "0.005390, 0.006923, 0.012344, 0.030046", \
            "0.004849, 0.006122, 0.010502, 0.024191" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003951, 0.006903, 0.017683, 0.044422", \
            "0.006007, 0.007586, 0.017168, 0.044447", \
            "0.012437, 0.012998, 0.018416, 0.043686", \
            "0.030029, 0.030120, 0.031870, 0.046483" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : level_L;
      function : "!A";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004158, 0.005183, 0.007512, 0.011781", \
            "0.004427, 0.005389, 0.007703, 0.012040", \
            "0.004719, 0.005765, 0.008301, 0.012975", \
            "0.004480, 0.005538, 0.008413, 0.014220" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005768, 0.006122, 0.007950, 0.013144", \
            "0.008875, 0.008996, 0.010091, 0.014467", \
            "0.015180, 0.015259, 0.016072, 0.019359", \
            "0.032591, 0.032502, 0.032731, 0.034955" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005201, 0.007267, 0.014902, 0.034833", \
            "0.005696, 0.007480, 0.014160, 0.033947", \
            "0.006105, 0.007635, 0.013038, 0.030814", \
            "0.006528, 0.007811, 0.012210, 0.025932" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.004065, 0.006984, 0.017699, 0.044567", \
            "0.006052, 0.007640, 0.017265, 0.044611", \
            "0.012325, 0.012933, 0.018459, 0.043910", \
            "0.029675, 0.029788, 0.031638, 0.046522" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004158, 0.005183, 0.007512, 0.011781", \
            "0.004427, 0.005389, 0.007703, 0.012040", \
            "0.004719, 0.005765, 0.008301, 0.012975", \
            "0.004480, 0.005538, 0.008413, 0.014220" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005768, 0.006122, 0.007950, 0.013144", \
            "0.008875, 0.008996, 0.010091, 0.014467", \
            "0.015180, 0.015259, 0.016072, 0.019359", \
            "0.032591, 0.032502, 0.032731, 0.034955" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005201, 0.007267, 0.014902, 0.034833", \
            "0.005696, 0.007480, 0.014160, 0.033947", \
            "0.006105, 0.007635, 0.013038, 0.030814", \
            "0.006528, 0.007811, 0.012210, 0.025932" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.004065, 0.006984, 0.017699, 0.044567", \
            "0.006052, 0.007640, 0.017265, 0.044611", \
            "0.012325, 0.012933, 0.018459, 0.043910", \
            "0.029675, 0.029788, 0.031638, 0.046522" \
          );
        }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 482.6304;
    cell_leakage_power : 2759198530;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "!A & !B";
      value : 2757695702;
    }
    leakage_power () {
      when : "!A & B";
      value : 2758573657;
    }
    leakage_power () {
      when : "A & !B";
      value : 2759261190;
    }
    leakage_power () {
      when : "A & B";
      value : 2761263570;
    }
    pin (VCS) { direction : input; capacitance : 0.008584; }
    pin (VBB) { direction : input; capacitance : 0.008223; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.007586;
      internal_power () {
        rise_power (scalar) { values ("0.000709"); }
        fall_power (scalar) { values ("-0.000765"); }
      }
    }
    pin (B) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.007572;
      internal_power () {
        rise_power (scalar) { values ("0.000710"); }
        fall_power (scalar) { values ("-0.000767"); }
      }
    }
    pin (Y) {
      direction : output;
      output_voltage : level_U;
      function : "(A | B)";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004651, 0.006944, 0.013880, 0.031400", \
            "0.005395, 0.007883, 0.014519, 0.031699", \
            "0.005589, 0.008604, 0.016367, 0.032937", \
            "0.004713, 0.008024, 0.017348, 0.037040" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007305, 0.011113, 0.024393, 0.059508", \
            "0.011119, 0.013782, 0.025348, 0.059590", \
            "0.023438, 0.024913, 0.032311, 0.061867", \
            "0.055654, 0.056406, 0.060621, 0.079092" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005644, 0.008101, 0.015240, 0.032815", \
            "0.006504, 0.008962, 0.015633, 0.032971", \
            "0.007404, 0.010406, 0.018070, 0.034473", \
            "0.008814, 0.012110, 0.021377, 0.040854" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.007924, 0.011908, 0.025184, 0.059944", \
            "0.010599, 0.013575, 0.025547, 0.059930", \
            "0.022610, 0.023981, 0.031528, 0.061621", \
            "0.054878, 0.055586, 0.059556, 0.077978" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004650, 0.006944, 0.013880, 0.031399", \
            "0.005394, 0.007883, 0.014518, 0.031699", \
            "0.005589, 0.008604, 0.016367, 0.032937", \
            "0.004713, 0.008024, 0.017348, 0.037039" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007304, 0.011113, 0.024393, 0.059508", \
            "0.011119, 0.013782, 0.025348, 0.059590", \
            "0.023438, 0.024913, 0.032311, 0.061867", \
            "0.055654, 0.056406, 0.060621, 0.079092" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005644, 0.008101, 0.015240, 0.032815", \
            "0.006504, 0.008961, 0.015632, 0.032971", \
            "0.007404, 0.010406, 0.018070, 0.034473", \
            "0.008814, 0.012110, 0.021377, 0.040854" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.007924, 0.011909, 0.025185, 0.059944", \
            "0.010599, 0.013575, 0.025547, 0.059931", \
            "0.022610, 0.023981, 0.031528, 0.061621", \
            "0.054878, 0.055586, 0.059556, 0.077978" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : level_U;
      function : "!(A | B)";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.005153, 0.007403, 0.014302, 0.031844", \
            "0.006014, 0.008487, 0.014999, 0.032146", \
            "0.007147, 0.010036, 0.017628, 0.034039", \
            "0.008945, 0.012190, 0.021268, 0.040579" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.008893, 0.012783, 0.026250, 0.061637", \
            "0.013176, 0.015797, 0.027423, 0.061667", \
            "0.026015, 0.027487, 0.034688, 0.064195", \
            "0.058023, 0.058896, 0.063134, 0.081373" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004686, 0.006329, 0.012594, 0.030048", \
            "0.005572, 0.007722, 0.013237, 0.030207", \
            "0.005791, 0.008650, 0.015909, 0.031234", \
            "0.004922, 0.008182, 0.017301, 0.036415" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005417, 0.009303, 0.023829, 0.060853", \
            "0.009411, 0.011438, 0.023992, 0.060375", \
            "0.021635, 0.023041, 0.029755, 0.061504", \
            "0.053622, 0.054434, 0.058578, 0.076729" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.005152, 0.007402, 0.014302, 0.031844", \
            "0.006013, 0.008486, 0.014998, 0.032146", \
            "0.007146, 0.010036, 0.017628, 0.034038", \
            "0.008945, 0.012189, 0.021267, 0.040579" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.008894, 0.012784, 0.026251, 0.061637", \
            "0.013176, 0.015798, 0.027424, 0.061666", \
            "0.026015, 0.027487, 0.034688, 0.064194", \
            "0.058023, 0.058896, 0.063134, 0.081373" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004685, 0.006328, 0.012594, 0.030048", \
            "0.005572, 0.007721, 0.013236, 0.030206", \
            "0.005790, 0.008649, 0.015909, 0.031233", \
            "0.004921, 0.008181, 0.017300, 0.036414" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005418, 0.009303, 0.023830, 0.060852", \
            "0.009412, 0.011438, 0.023993, 0.060374", \
            "0.021635, 0.023041, 0.029755, 0.061503", \
            "0.053622, 0.054434, 0.058578, 0.076729" \
          );
        }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    cell_leakage_power : 2757517920;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 2748639474;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 2761830263;
    }
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 2761823523;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 2749160473;
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 0.014864; }
    pin (VBB) { direction : input; capacitance : 0.012807; }
    pin (D) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009952;
      complementary_pin : "D_N";
      internal_power () {
        rise_power (scalar) { values ("-0.000009"); }
        fall_power (scalar) { values ("-0.000021"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006740, 0.010312", \
            "0.013396, 0.015973" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006740, 0.007229", \
            "0.008771, 0.009227" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.006740, 0.010312", \
            "0.013396, 0.015973" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006740, 0.007229", \
            "0.008771, 0.009227" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009826;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006740, 0.007229", \
            "0.008771, 0.009227" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006740, 0.010312", \
            "0.013396, 0.015973" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.006740, 0.007229", \
            "0.008771, 0.009227" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006740, 0.010312", \
            "0.013396, 0.015973" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.002312", \
            "0.010792, 0.004906" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.009196;
      complementary_pin : "CLK_N";
      clock : true;
      min_pulse_width_high : 0.012121;
      min_pulse_width_low : 0.012121;
      internal_power () {
        rise_power (scalar) { values ("-0.006350"); }
        fall_power (scalar) { values ("0.005558"); }
      }
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.009016;
      clock : true;
      min_pulse_width_high : 0.012121;
      min_pulse_width_low : 0.012121;
    }
    pin (Q) {
      direction : output;
      output_voltage : level_U;
      function : "IQ";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.007980, 0.009943, 0.016614, 0.033837", \
            "0.008712, 0.010752, 0.017064, 0.034032", \
            "0.009905, 0.012091, 0.018509, 0.035007", \
            "0.011550, 0.014284, 0.021706, 0.038319" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.014276, 0.018494, 0.031971, 0.066540", \
            "0.015314, 0.019288, 0.032314, 0.066535", \
            "0.019995, 0.023428, 0.034464, 0.067113", \
            "0.035071, 0.037301, 0.045616, 0.072805" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005980, 0.008408, 0.015911, 0.033421", \
            "0.007263, 0.009110, 0.015497, 0.033195", \
            "0.008753, 0.010954, 0.017082, 0.033060", \
            "0.009580, 0.012319, 0.019748, 0.036068" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011929, 0.016910, 0.031687, 0.066667", \
            "0.010340, 0.016146, 0.030632, 0.066409", \
            "0.016182, 0.018811, 0.030818, 0.065366", \
            "0.032867, 0.034791, 0.042162, 0.068920" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009838, 0.012091, 0.019048, 0.036563", \
            "0.010557, 0.012731, 0.019391, 0.036739", \
            "0.011268, 0.013493, 0.020311, 0.037488", \
            "0.010255, 0.013478, 0.021862, 0.039819" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.016824, 0.020461, 0.033095, 0.067047", \
            "0.017842, 0.021206, 0.033376, 0.067065", \
            "0.020459, 0.023559, 0.034553, 0.067436", \
            "0.025726, 0.029441, 0.040874, 0.071376" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.012806, 0.015441, 0.022711, 0.040307", \
            "0.012486, 0.014918, 0.022467, 0.040230", \
            "0.013844, 0.016285, 0.022914, 0.040220", \
            "0.012580, 0.016126, 0.024911, 0.042711" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.012031, 0.016894, 0.031155, 0.066080", \
            "0.010810, 0.015923, 0.030690, 0.066048", \
            "0.011088, 0.014651, 0.028831, 0.064820", \
            "0.018389, 0.022370, 0.033741, 0.065083" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009838, 0.012091, 0.019048, 0.036563", \
            "0.010557, 0.012731, 0.019391, 0.036739", \
            "0.011268, 0.013493, 0.020311, 0.037488", \
            "0.010255, 0.013478, 0.021862, 0.039819" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.016824, 0.020461, 0.033095, 0.067047", \
            "0.017842, 0.021206, 0.033376, 0.067065", \
            "0.020459, 0.023559, 0.034553, 0.067436", \
            "0.025726, 0.029441, 0.040874, 0.071376" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.012806, 0.015441, 0.022711, 0.040307", \
            "0.012486, 0.014918, 0.022467, 0.040230", \
            "0.013844, 0.016285, 0.022914, 0.040220", \
            "0.012580, 0.016126, 0.024911, 0.042711" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.012031, 0.016894, 0.031155, 0.066080", \
            "0.010810, 0.015923, 0.030690, 0.066048", \
            "0.011088, 0.014651, 0.028831, 0.064820", \
            "0.018389, 0.022370, 0.033741, 0.065083" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      output_voltage : level_U;
      function : "IQN";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.007783, 0.009799, 0.016630, 0.034236", \
            "0.008292, 0.010441, 0.016924, 0.034268", \
            "0.009069, 0.011319, 0.017909, 0.034816", \
            "0.009666, 0.012466, 0.020048, 0.037009" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.014072, 0.018352, 0.032093, 0.067427", \
            "0.015236, 0.019201, 0.032476, 0.067423", \
            "0.019919, 0.023422, 0.034658, 0.068026", \
            "0.035028, 0.037269, 0.045750, 0.073659" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.006065, 0.008642, 0.016290, 0.034174", \
            "0.007469, 0.009372, 0.016054, 0.034112", \
            "0.009366, 0.011636, 0.017922, 0.034410", \
            "0.011226, 0.014041, 0.021656, 0.038343" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011948, 0.017008, 0.032091, 0.067770", \
            "0.010516, 0.016282, 0.031040, 0.067610", \
            "0.016132, 0.018787, 0.031267, 0.066544", \
            "0.032843, 0.034792, 0.042336, 0.070069" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009939, 0.012253, 0.019382, 0.037306", \
            "0.010654, 0.012894, 0.019723, 0.037486", \
            "0.011331, 0.013635, 0.020650, 0.038245", \
            "0.010418, 0.013710, 0.022261, 0.040603" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.016655, 0.020388, 0.033288, 0.067959", \
            "0.017704, 0.021143, 0.033589, 0.067987", \
            "0.020398, 0.023568, 0.034826, 0.068418", \
            "0.026103, 0.029866, 0.041504, 0.072584" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.012652, 0.015339, 0.022744, 0.040688", \
            "0.012366, 0.014820, 0.022503, 0.040611", \
            "0.013758, 0.016236, 0.022966, 0.040605", \
            "0.012417, 0.016013, 0.024940, 0.043060" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.012060, 0.017035, 0.031635, 0.067379", \
            "0.010809, 0.016047, 0.031161, 0.067343", \
            "0.011147, 0.014756, 0.029266, 0.066074", \
            "0.018100, 0.022118, 0.033699, 0.065933" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009939, 0.012253, 0.019382, 0.037306", \
            "0.010654, 0.012894, 0.019723, 0.037486", \
            "0.011331, 0.013635, 0.020650, 0.038245", \
            "0.010418, 0.013710, 0.022261, 0.040603" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.016655, 0.020388, 0.033288, 0.067959", \
            "0.017704, 0.021143, 0.033589, 0.067987", \
            "0.020398, 0.023568, 0.034826, 0.068418", \
            "0.026103, 0.029866, 0.041504, 0.072584" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.012652, 0.015339, 0.022744, 0.040688", \
            "0.012366, 0.014820, 0.022503, 0.040611", \
            "0.013758, 0.016236, 0.022966, 0.040605", \
            "0.012417, 0.016013, 0.024940, 0.043060" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.012060, 0.017035, 0.031635, 0.067379", \
            "0.010809, 0.016047, 0.031161, 0.067343", \
            "0.011147, 0.014756, 0.029266, 0.066074", \
            "0.018100, 0.022118, 0.033699, 0.065933" \
          );
        }
      }
    }
  }
  cell (erdal_dbuf_1) {
    area : 829.7856;
    cell_leakage_power : 6220855922;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A";
      value : 6536859209;
    }
    leakage_power () {
      when : "!A";
      value : 5904852636;
    }
    pin (VCS) { direction : input; capacitance : 0.014722; }
    pin (VBB) { direction : input; capacitance : 0.017761; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.007346;
      internal_power () {
        rise_power (scalar) { values ("0.110394"); }
        fall_power (scalar) { values ("-0.103666"); }
      }
    }
    pin (Y) {
      direction : output;
      output_voltage : level_L;
      function : "A";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.006216, 0.007292, 0.009765, 0.014245", \
            "0.006773, 0.007811, 0.010342, 0.014953", \
            "0.006761, 0.007811, 0.010599, 0.016117", \
            "0.005543, 0.006623, 0.009674, 0.016322" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.006942, 0.007216, 0.008904, 0.013996", \
            "0.010791, 0.010809, 0.011734, 0.015865", \
            "0.023235, 0.023158, 0.023385, 0.025657", \
            "0.055679, 0.055607, 0.055660, 0.056891" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.009448, 0.011198, 0.017283, 0.035319", \
            "0.009398, 0.010963, 0.016511, 0.033927", \
            "0.010534, 0.011846, 0.016457, 0.030834", \
            "0.012976, 0.014160, 0.017999, 0.029343" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.010183, 0.011076, 0.018783, 0.044002", \
            "0.011827, 0.012528, 0.019196, 0.043939", \
            "0.023855, 0.023936, 0.026262, 0.044860", \
            "0.056095, 0.056137, 0.056752, 0.063033" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : level_L;
      function : "!A";
      max_capacitance : 0.120000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.003555, 0.004703, 0.007163, 0.011504", \
            "0.001344, 0.002711, 0.005787, 0.010847", \
            "-0.003322, -0.001799, 0.002123, 0.009027", \
            "-0.008528, -0.007071, -0.003156, 0.004968" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005500, 0.006243, 0.008242, 0.012754", \
            "0.009452, 0.010142, 0.011847, 0.015519", \
            "0.023252, 0.023685, 0.024806, 0.027473", \
            "0.063282, 0.063417, 0.063591, 0.064580" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004314, 0.005314, 0.008149, 0.016042", \
            "0.004381, 0.005583, 0.008894, 0.016664", \
            "0.003004, 0.004166, 0.007907, 0.017381", \
            "-0.000243, 0.000828, 0.004263, 0.014045" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003519, 0.004077, 0.006989, 0.018401", \
            "0.007116, 0.007361, 0.009162, 0.018579", \
            "0.017205, 0.017104, 0.017936, 0.024335", \
            "0.046315, 0.046171, 0.046015, 0.048735" \
          );
        }
      }
    }
  }
  cell (erdal_fill_1) {
    area : 8.4672;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 0.000150; }
    pin (VBB) { direction : input; capacitance : 0.000149; }
  }
  cell (erdal_fill_2) {
    area : 16.9344;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 0.000280; }
    pin (VBB) { direction : input; capacitance : 0.000279; }
  }
  cell (erdal_fill_4) {
    area : 33.8688;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 0.000542; }
    pin (VBB) { direction : input; capacitance : 0.000539; }
  }
  cell (erdal_fill_8) {
    area : 67.7376;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : input; capacitance : 0.001064; }
    pin (VBB) { direction : input; capacitance : 0.001059; }
  }
}
