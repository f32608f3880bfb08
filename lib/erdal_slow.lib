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
    cell_leakage_power : 6555628690;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : output; capacitance : 0.009638; }
    pin (VBB) { direction : output; capacitance : 0.009410; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    cell_leakage_power : 6063016688;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A & !A_N";
      value : 6062878105;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 6063155271;
    }
    pin (VCS) { direction : input; capacitance : 0.011657; }
    pin (VBB) { direction : input; capacitance : 0.010240; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.010153;
      complementary_pin : "A_N";
      internal_power () {
        rise_power (scalar) { values ("0.000050"); }
        fall_power (scalar) { values ("0.000116"); }
      }
    }
    pin (A_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009950;
    }
    pin (Y) {
      direction : output;
      output_voltage : level_L;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004072, 0.005093, 0.007388, 0.011590", \
            "0.004541, 0.005502, 0.007791, 0.012081", \
            "0.005270, 0.006323, 0.008874, 0.013532", \
            "0.006137, 0.007194, 0.010068, 0.015883" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005501, 0.005861, 0.007653, 0.012785", \
            "0.008606, 0.008752, 0.009857, 0.014198", \
            "0.014783, 0.014845, 0.015704, 0.019091", \
            "0.032283, 0.032194, 0.032420, 0.034661" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004922, 0.006968, 0.014576, 0.034320", \
            "0.005205, 0.007000, 0.013651, 0.033274", \
            "0.005124, 0.006651, 0.012050, 0.029667", \
            "0.004550, 0.005818, 0.010172, 0.023768" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003845, 0.006761, 0.017480, 0.044048", \
            "0.005895, 0.007464, 0.016992, 0.044085", \
            "0.012332, 0.012879, 0.018265, 0.043402", \
            "0.030023, 0.030114, 0.031845, 0.046309" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004072, 0.005093, 0.007388, 0.011590", \
            "0.004541, 0.005502, 0.007791, 0.012081", \
            "0.005270, 0.006323, 0.008874, 0.013532", \
            "0.006137, 0.007194, 0.010068, 0.015883" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005501, 0.005861, 0.007653, 0.012785", \
            "0.008606, 0.008752, 0.009857, 0.014198", \
            "0.014783, 0.014845, 0.015704, 0.019091", \
            "0.032283, 0.032194, 0.032420, 0.034661" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004922, 0.006968, 0.014576, 0.034320", \
            "0.005205, 0.007000, 0.013651, 0.033274", \
            "0.005124, 0.006651, 0.012050, 0.029667", \
            "0.004550, 0.005818, 0.010172, 0.023768" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003845, 0.006761, 0.017480, 0.044048", \
            "0.005895, 0.007464, 0.016992, 0.044085", \
            "0.012332, 0.012879, 0.018265, 0.043402", \
            "0.030023, 0.030114, 0.031845, 0.046309" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : level_L;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004049, 0.005070, 0.007362, 0.011562", \
            "0.004314, 0.005280, 0.007574, 0.011866", \
            "0.004559, 0.005607, 0.008150, 0.012807", \
            "0.004272, 0.005327, 0.008196, 0.014005" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005509, 0.005872, 0.007665, 0.012803", \
            "0.008471, 0.008626, 0.009777, 0.014146", \
            "0.014712, 0.014772, 0.015602, 0.018973", \
            "0.032263, 0.032172, 0.032388, 0.034602" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005025, 0.007083, 0.014692, 0.034490", \
            "0.005459, 0.007243, 0.013903, 0.033568", \
            "0.005790, 0.007314, 0.012700, 0.030354", \
            "0.006218, 0.007489, 0.011854, 0.025471" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003874, 0.006768, 0.017464, 0.044163", \
            "0.005880, 0.007451, 0.017010, 0.044200", \
            "0.012221, 0.012796, 0.018233, 0.043525", \
            "0.029805, 0.029902, 0.031672, 0.046288" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004049, 0.005070, 0.007362, 0.011562", \
            "0.004314, 0.005280, 0.007574, 0.011866", \
            "0.004559, 0.005607, 0.008150, 0.012807", \
            "0.004272, 0.005327, 0.008196, 0.014005" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005509, 0.005872, 0.007665, 0.012803", \
            "0.008471, 0.008626, 0.009777, 0.014146", \
            "0.014712, 0.014772, 0.015602, 0.018973", \
            "0.032263, 0.032172, 0.032388, 0.034602" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005025, 0.007083, 0.014692, 0.034490", \
            "0.005459, 0.007243, 0.013903, 0.033568", \
            "0.005790, 0.007314, 0.012700, 0.030354", \
            "0.006218, 0.007489, 0.011854, 0.025471" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003874, 0.006768, 0.017464, 0.044163", \
            "0.005880, 0.007451, 0.017010, 0.044200", \
            "0.012221, 0.012796, 0.018233, 0.043525", \
            "0.029805, 0.029902, 0.031672, 0.046288" \
          );
        }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 482.6304;
    cell_leakage_power : 2772457510;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "!A & !B";
      value : 2770856646;
    }
    leakage_power () {
      when : "!A & B";
      value : 2771961850;
    }
    leakage_power () {
      when : "A & !B";
      value : 2772575518;
    }
    leakage_power () {
      when : "A & B";
      value : 2774436028;
    }
    pin (VCS) { direction : input; capacitance : 0.008520; }
    pin (VBB) { direction : input; capacitance : 0.008186; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.007625;
      internal_power () {
        rise_power (scalar) { values ("-0.000077"); }
        fall_power (scalar) { values ("0.000071"); }
      }
    }
    pin (B) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.007613;
      internal_power () {
        rise_power (scalar) { values ("-0.000075"); }
        fall_power (scalar) { values ("0.000069"); }
      }
    }
    pin (Y) {
      direction : output;
      output_voltage : level_U;
      function : "(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004967, 0.007184, 0.013868, 0.030738", \
            "0.006264, 0.008646, 0.015007, 0.031536", \
            "0.008026, 0.010921, 0.018367, 0.034178", \
            "0.011192, 0.014368, 0.023315, 0.042201" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007327, 0.010947, 0.023675, 0.057513", \
            "0.011068, 0.013595, 0.024632, 0.057592", \
            "0.023434, 0.024733, 0.031600, 0.059863", \
            "0.055755, 0.056429, 0.060129, 0.077109" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004915, 0.007153, 0.013945, 0.030883", \
            "0.005188, 0.007592, 0.013903, 0.030574", \
            "0.004426, 0.007367, 0.014909, 0.030774", \
            "0.001722, 0.004927, 0.014005, 0.033201" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.007131, 0.010977, 0.023903, 0.057502", \
            "0.010300, 0.012894, 0.024391, 0.057450", \
            "0.022448, 0.023812, 0.030759, 0.059444", \
            "0.054758, 0.055427, 0.059350, 0.076801" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004967, 0.007184, 0.013868, 0.030738", \
            "0.006264, 0.008646, 0.015007, 0.031537", \
            "0.008026, 0.010921, 0.018368, 0.034178", \
            "0.011192, 0.014368, 0.023315, 0.042202" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007326, 0.010947, 0.023675, 0.057513", \
            "0.011068, 0.013595, 0.024632, 0.057592", \
            "0.023434, 0.024733, 0.031600, 0.059863", \
            "0.055755, 0.056428, 0.060129, 0.077109" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004915, 0.007153, 0.013945, 0.030883", \
            "0.005188, 0.007592, 0.013903, 0.030574", \
            "0.004426, 0.007368, 0.014909, 0.030774", \
            "0.001722, 0.004927, 0.014006, 0.033201" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.007132, 0.010977, 0.023903, 0.057502", \
            "0.010301, 0.012894, 0.024392, 0.057450", \
            "0.022448, 0.023813, 0.030759, 0.059444", \
            "0.054758, 0.055427, 0.059350, 0.076801" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      output_voltage : level_U;
      function : "!(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004736, 0.006864, 0.013496, 0.030429", \
            "0.004862, 0.007309, 0.013733, 0.030253", \
            "0.004260, 0.007129, 0.014663, 0.030816", \
            "0.001865, 0.005039, 0.013995, 0.033123" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.008304, 0.012069, 0.025013, 0.059105", \
            "0.012732, 0.015164, 0.026302, 0.059140", \
            "0.025308, 0.026829, 0.033839, 0.061975", \
            "0.057498, 0.058304, 0.062499, 0.080127" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004964, 0.006707, 0.013011, 0.029965", \
            "0.006405, 0.008518, 0.014061, 0.030635", \
            "0.008180, 0.010956, 0.018013, 0.033019", \
            "0.011358, 0.014500, 0.023294, 0.041748" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005608, 0.009568, 0.023645, 0.058957", \
            "0.009258, 0.011617, 0.023866, 0.058678", \
            "0.021718, 0.022955, 0.029714, 0.059924", \
            "0.053883, 0.054601, 0.058243, 0.075548" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004736, 0.006863, 0.013496, 0.030428", \
            "0.004861, 0.007309, 0.013732, 0.030253", \
            "0.004260, 0.007129, 0.014663, 0.030816", \
            "0.001865, 0.005039, 0.013994, 0.033123" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.008305, 0.012069, 0.025014, 0.059105", \
            "0.012732, 0.015165, 0.026303, 0.059140", \
            "0.025309, 0.026829, 0.033839, 0.061975", \
            "0.057498, 0.058304, 0.062499, 0.080127" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004963, 0.006706, 0.013011, 0.029965", \
            "0.006405, 0.008517, 0.014061, 0.030635", \
            "0.008180, 0.010956, 0.018013, 0.033019", \
            "0.011358, 0.014499, 0.023293, 0.041748" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005608, 0.009568, 0.023646, 0.058956", \
            "0.009258, 0.011618, 0.023866, 0.058677", \
            "0.021718, 0.022955, 0.029714, 0.059924", \
            "0.053883, 0.054601, 0.058242, 0.075548" \
          );
        }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    cell_leakage_power : 2770803247;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 2761874523;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 2775139077;
    }
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 2775133109;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 2762400587;
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 0.014853; }
    pin (VBB) { direction : input; capacitance : 0.012783; }
    pin (D) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009868;
      complementary_pin : "D_N";
      internal_power () {
        rise_power (scalar) { values ("0.000503"); }
        fall_power (scalar) { values ("-0.000535"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006740, 0.010312", \
            "0.014937, 0.019039" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.004917", \
            "0.008000, 0.008613" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000000, 0.002312", \
            "0.010792, 0.004293" \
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
      capacitance : 0.009798;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.004917", \
            "0.008000, 0.008613" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006740, 0.010312", \
            "0.014937, 0.019039" \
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
            "0.000000, 0.002312", \
            "0.010792, 0.004293" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.009215;
      complementary_pin : "CLK_N";
      clock : true;
      internal_power () {
        rise_power (scalar) { values ("-0.006421"); }
        fall_power (scalar) { values ("0.004234"); }
      }
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.009048;
      clock : true;
    }
    pin (Q) {
      direction : output;
      output_voltage : level_U;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.007690, 0.009634, 0.016203, 0.033152", \
            "0.008379, 0.010436, 0.016675, 0.033369", \
            "0.009557, 0.011742, 0.018099, 0.034356", \
            "0.011125, 0.013851, 0.021234, 0.037661" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.013533, 0.017689, 0.030950, 0.064979", \
            "0.014654, 0.018527, 0.031323, 0.064977", \
            "0.019404, 0.022763, 0.033564, 0.065605", \
            "0.034728, 0.036862, 0.044915, 0.071482" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005835, 0.008195, 0.015545, 0.032771", \
            "0.007095, 0.008927, 0.015176, 0.032572", \
            "0.008471, 0.010666, 0.016745, 0.032459", \
            "0.009167, 0.011897, 0.019287, 0.035443" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011327, 0.016229, 0.030750, 0.065170", \
            "0.009915, 0.015543, 0.029759, 0.064914", \
            "0.015940, 0.018517, 0.030076, 0.063972", \
            "0.032685, 0.034543, 0.041717, 0.067754" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009124, 0.011242, 0.018032, 0.035243", \
            "0.009242, 0.011456, 0.018070, 0.035135", \
            "0.008995, 0.011306, 0.018148, 0.035129", \
            "0.006183, 0.009491, 0.017934, 0.035702" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.015347, 0.019100, 0.031733, 0.065316", \
            "0.016494, 0.019863, 0.032035, 0.065341", \
            "0.019058, 0.022261, 0.033333, 0.065748", \
            "0.025164, 0.028892, 0.040053, 0.069864" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.011391, 0.014004, 0.021156, 0.038476", \
            "0.011158, 0.013304, 0.020624, 0.038140", \
            "0.011721, 0.014154, 0.020707, 0.037428", \
            "0.008515, 0.012088, 0.020890, 0.038527" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011416, 0.016191, 0.030184, 0.064447", \
            "0.009701, 0.014846, 0.029371, 0.064375", \
            "0.010996, 0.014412, 0.027458, 0.062895", \
            "0.018546, 0.022386, 0.033370, 0.063271" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009124, 0.011242, 0.018032, 0.035243", \
            "0.009242, 0.011456, 0.018070, 0.035135", \
            "0.008995, 0.011306, 0.018148, 0.035129", \
            "0.006183, 0.009491, 0.017934, 0.035702" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.015347, 0.019100, 0.031733, 0.065316", \
            "0.016494, 0.019863, 0.032035, 0.065341", \
            "0.019058, 0.022261, 0.033333, 0.065748", \
            "0.025164, 0.028892, 0.040053, 0.069864" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.011391, 0.014004, 0.021156, 0.038476", \
            "0.011158, 0.013304, 0.020624, 0.038140", \
            "0.011721, 0.014154, 0.020707, 0.037428", \
            "0.008515, 0.012088, 0.020890, 0.038527" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011416, 0.016191, 0.030184, 0.064447", \
            "0.009701, 0.014846, 0.029371, 0.064375", \
            "0.010996, 0.014412, 0.027458, 0.062895", \
            "0.018546, 0.022386, 0.033370, 0.063271" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      output_voltage : level_U;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.007397, 0.009339, 0.015910, 0.032867", \
            "0.007847, 0.009953, 0.016226, 0.032920", \
            "0.008612, 0.010810, 0.017187, 0.033481", \
            "0.009105, 0.011838, 0.019240, 0.035676" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.013232, 0.017348, 0.030570, 0.064608", \
            "0.014496, 0.018249, 0.030979, 0.064610", \
            "0.019241, 0.022538, 0.033293, 0.065272", \
            "0.034658, 0.036739, 0.044696, 0.071222" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.005822, 0.008209, 0.015561, 0.032785", \
            "0.007210, 0.009059, 0.015369, 0.032754", \
            "0.008980, 0.011198, 0.017306, 0.033091", \
            "0.010709, 0.013456, 0.020888, 0.037088" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011049, 0.015931, 0.030450, 0.064860", \
            "0.009704, 0.015294, 0.029486, 0.064660", \
            "0.015778, 0.018300, 0.029890, 0.063738", \
            "0.032584, 0.034411, 0.041528, 0.067631" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009266, 0.011415, 0.018240, 0.035500", \
            "0.009470, 0.011683, 0.018310, 0.035422", \
            "0.009275, 0.011588, 0.018455, 0.035482", \
            "0.006518, 0.009833, 0.018301, 0.036141" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.015287, 0.018965, 0.031486, 0.064984", \
            "0.016461, 0.019760, 0.031824, 0.065028", \
            "0.019128, 0.022264, 0.033227, 0.065532", \
            "0.025241, 0.028993, 0.040234, 0.069995" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.010658, 0.013255, 0.020395, 0.037676", \
            "0.010638, 0.012689, 0.019856, 0.037339", \
            "0.011213, 0.013629, 0.020120, 0.036654", \
            "0.008063, 0.011618, 0.020376, 0.037915" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011207, 0.016064, 0.030199, 0.064569", \
            "0.009292, 0.014631, 0.029268, 0.064491", \
            "0.011147, 0.014508, 0.027397, 0.062932", \
            "0.018668, 0.022449, 0.033295, 0.063050" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.009266, 0.011415, 0.018240, 0.035500", \
            "0.009470, 0.011683, 0.018310, 0.035422", \
            "0.009275, 0.011588, 0.018455, 0.035482", \
            "0.006518, 0.009833, 0.018301, 0.036141" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.015287, 0.018965, 0.031486, 0.064984", \
            "0.016461, 0.019760, 0.031824, 0.065028", \
            "0.019128, 0.022264, 0.033227, 0.065532", \
            "0.025241, 0.028993, 0.040234, 0.069995" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.010658, 0.013255, 0.020395, 0.037676", \
            "0.010638, 0.012689, 0.019856, 0.037339", \
            "0.011213, 0.013629, 0.020120, 0.036654", \
            "0.008063, 0.011618, 0.020376, 0.037915" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.011207, 0.016064, 0.030199, 0.064569", \
            "0.009292, 0.014631, 0.029268, 0.064491", \
            "0.011147, 0.014508, 0.027397, 0.062932", \
            "0.018668, 0.022449, 0.033295, 0.063050" \
          );
        }
      }
    }
  }
}
