/* Written by python -m erdal.characterize; do not edit. */
library (erdal_slow) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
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
  default_max_transition : 150;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.000, 12.000, 30.000, 75.000");
    index_2 ("5.000, 15.000, 45.000, 120.000");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5.000, 75.000");
    index_2 ("5.000, 75.000");
  }
  cell (erdal_bias_1) {
    area : 482.6304;
    dont_touch : true;
    cell_leakage_power : 6555.629;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : inout; capacitance : 9.638; }
    pin (VBB) { direction : inout; capacitance : 9.410; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    cell_leakage_power : 6063.017;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A & !A_N";
      value : 6062.878;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 6063.155;
    }
    pin (VCS) { direction : inout; capacitance : 11.657; }
    pin (VBB) { direction : inout; capacitance : 10.240; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 10.153;
      internal_power () {
        rise_power (scalar) { values ("0.050"); }
        fall_power (scalar) { values ("0.116"); }
      }
    }
    pin (A_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 9.950;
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
            "4.072, 5.093, 7.388, 11.590", \
            "4.541, 5.502, 7.791, 12.081", \
            "5.270, 6.323, 8.874, 13.532", \
            "6.137, 7.194, 10.068, 15.883" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "5.501, 5.861, 7.653, 12.785", \
            "8.606, 8.752, 9.857, 14.198", \
            "14.783, 14.845, 15.704, 19.091", \
            "32.283, 32.194, 32.420, 34.661" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.922, 6.968, 14.576, 34.320", \
            "5.205, 7.000, 13.651, 33.274", \
            "5.124, 6.651, 12.050, 29.667", \
            "4.550, 5.818, 10.172, 23.768" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "3.845, 6.761, 17.480, 44.048", \
            "5.895, 7.464, 16.992, 44.085", \
            "12.332, 12.879, 18.265, 43.402", \
            "30.023, 30.114, 31.845, 46.309" \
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
            "4.049, 5.070, 7.362, 11.562", \
            "4.314, 5.280, 7.574, 11.866", \
            "4.559, 5.607, 8.150, 12.807", \
            "4.272, 5.327, 8.196, 14.005" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "5.509, 5.872, 7.665, 12.803", \
            "8.471, 8.626, 9.777, 14.146", \
            "14.712, 14.772, 15.602, 18.973", \
            "32.263, 32.172, 32.388, 34.602" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.025, 7.083, 14.692, 34.490", \
            "5.459, 7.243, 13.903, 33.568", \
            "5.790, 7.314, 12.700, 30.354", \
            "6.218, 7.489, 11.854, 25.471" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "3.874, 6.768, 17.464, 44.163", \
            "5.880, 7.451, 17.010, 44.200", \
            "12.221, 12.796, 18.233, 43.525", \
            "29.805, 29.902, 31.672, 46.288" \
          );
        }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 482.6304;
    cell_leakage_power : 2772.458;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "!A & !B";
      value : 2770.857;
    }
    leakage_power () {
      when : "!A & B";
      value : 2771.962;
    }
    leakage_power () {
      when : "A & !B";
      value : 2772.576;
    }
    leakage_power () {
      when : "A & B";
      value : 2774.436;
    }
    pin (VCS) { direction : inout; capacitance : 8.520; }
    pin (VBB) { direction : inout; capacitance : 8.186; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 7.625;
      internal_power () {
        rise_power (scalar) { values ("-0.077"); }
        fall_power (scalar) { values ("0.071"); }
      }
    }
    pin (B) {
      direction : input;
      input_voltage : level_U;
      capacitance : 7.613;
      internal_power () {
        rise_power (scalar) { values ("-0.075"); }
        fall_power (scalar) { values ("0.069"); }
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
            "4.967, 7.184, 13.868, 30.738", \
            "6.264, 8.646, 15.007, 31.536", \
            "8.026, 10.921, 18.367, 34.178", \
            "11.192, 14.368, 23.315, 42.201" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "7.327, 10.947, 23.675, 57.513", \
            "11.068, 13.595, 24.632, 57.592", \
            "23.434, 24.733, 31.600, 59.863", \
            "55.755, 56.429, 60.129, 77.109" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.915, 7.153, 13.945, 30.883", \
            "5.188, 7.592, 13.903, 30.574", \
            "4.426, 7.367, 14.909, 30.774", \
            "1.722, 4.927, 14.005, 33.201" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "7.131, 10.977, 23.903, 57.502", \
            "10.300, 12.894, 24.391, 57.450", \
            "22.448, 23.812, 30.759, 59.444", \
            "54.758, 55.427, 59.350, 76.801" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "4.967, 7.184, 13.868, 30.738", \
            "6.264, 8.646, 15.007, 31.537", \
            "8.026, 10.921, 18.368, 34.178", \
            "11.192, 14.368, 23.315, 42.202" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "7.326, 10.947, 23.675, 57.513", \
            "11.068, 13.595, 24.632, 57.592", \
            "23.434, 24.733, 31.600, 59.863", \
            "55.755, 56.428, 60.129, 77.109" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.915, 7.153, 13.945, 30.883", \
            "5.188, 7.592, 13.903, 30.574", \
            "4.426, 7.368, 14.909, 30.774", \
            "1.722, 4.927, 14.006, 33.201" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "7.132, 10.977, 23.903, 57.502", \
            "10.301, 12.894, 24.392, 57.450", \
            "22.448, 23.813, 30.759, 59.444", \
            "54.758, 55.427, 59.350, 76.801" \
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
            "4.736, 6.864, 13.496, 30.429", \
            "4.862, 7.309, 13.733, 30.253", \
            "4.260, 7.129, 14.663, 30.816", \
            "1.865, 5.039, 13.995, 33.123" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.304, 12.069, 25.013, 59.105", \
            "12.732, 15.164, 26.302, 59.140", \
            "25.308, 26.829, 33.839, 61.975", \
            "57.498, 58.304, 62.499, 80.127" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.964, 6.707, 13.011, 29.965", \
            "6.405, 8.518, 14.061, 30.635", \
            "8.180, 10.956, 18.013, 33.019", \
            "11.358, 14.500, 23.294, 41.748" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.608, 9.568, 23.645, 58.957", \
            "9.258, 11.617, 23.866, 58.678", \
            "21.718, 22.955, 29.714, 59.924", \
            "53.883, 54.601, 58.243, 75.548" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "4.736, 6.863, 13.496, 30.428", \
            "4.861, 7.309, 13.732, 30.253", \
            "4.260, 7.129, 14.663, 30.816", \
            "1.865, 5.039, 13.994, 33.123" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.305, 12.069, 25.014, 59.105", \
            "12.732, 15.165, 26.303, 59.140", \
            "25.309, 26.829, 33.839, 61.975", \
            "57.498, 58.304, 62.499, 80.127" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.963, 6.706, 13.011, 29.965", \
            "6.405, 8.517, 14.061, 30.635", \
            "8.180, 10.956, 18.013, 33.019", \
            "11.358, 14.499, 23.293, 41.748" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.608, 9.568, 23.646, 58.956", \
            "9.258, 11.618, 23.866, 58.677", \
            "21.718, 22.955, 29.714, 59.924", \
            "53.883, 54.601, 58.242, 75.548" \
          );
        }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    cell_leakage_power : 2770.803;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 2761.875;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 2775.139;
    }
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 2775.133;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 2762.401;
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : inout; capacitance : 14.853; }
    pin (VBB) { direction : inout; capacitance : 12.783; }
    pin (D) {
      direction : input;
      input_voltage : level_U;
      capacitance : 9.868;
      internal_power () {
        rise_power (scalar) { values ("0.503"); }
        fall_power (scalar) { values ("-0.535"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "6.740, 10.312", \
            "14.937, 19.039" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "6.109, 4.917", \
            "8.000, 8.613" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000, 2.312", \
            "10.792, 4.293" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.630, 2.312", \
            "10.792, 4.906" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 9.798;
    }
    pin (CLK) {
      direction : input;
      input_voltage : level_L;
      capacitance : 9.215;
      clock : true;
      internal_power () {
        rise_power (scalar) { values ("-6.421"); }
        fall_power (scalar) { values ("4.234"); }
      }
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : level_L;
      capacitance : 9.048;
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
            "7.690, 9.634, 16.203, 33.152", \
            "8.379, 10.436, 16.675, 33.369", \
            "9.557, 11.742, 18.099, 34.356", \
            "11.125, 13.851, 21.234, 37.661" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "13.533, 17.689, 30.950, 64.979", \
            "14.654, 18.527, 31.323, 64.977", \
            "19.404, 22.763, 33.564, 65.605", \
            "34.728, 36.862, 44.915, 71.482" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.835, 8.195, 15.545, 32.771", \
            "7.095, 8.927, 15.176, 32.572", \
            "8.471, 10.666, 16.745, 32.459", \
            "9.167, 11.897, 19.287, 35.443" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.327, 16.229, 30.750, 65.170", \
            "9.915, 15.543, 29.759, 64.914", \
            "15.940, 18.517, 30.076, 63.972", \
            "32.685, 34.543, 41.717, 67.754" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "9.124, 11.242, 18.032, 35.243", \
            "9.242, 11.456, 18.070, 35.135", \
            "8.995, 11.306, 18.148, 35.129", \
            "6.183, 9.491, 17.934, 35.702" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "15.347, 19.100, 31.733, 65.316", \
            "16.494, 19.863, 32.035, 65.341", \
            "19.058, 22.261, 33.333, 65.748", \
            "25.164, 28.892, 40.053, 69.864" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "11.391, 14.004, 21.156, 38.476", \
            "11.158, 13.304, 20.624, 38.140", \
            "11.721, 14.154, 20.707, 37.428", \
            "8.515, 12.088, 20.890, 38.527" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.416, 16.191, 30.184, 64.447", \
            "9.701, 14.846, 29.371, 64.375", \
            "10.996, 14.412, 27.458, 62.895", \
            "18.546, 22.386, 33.370, 63.271" \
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
            "7.397, 9.339, 15.910, 32.867", \
            "7.847, 9.953, 16.226, 32.920", \
            "8.612, 10.810, 17.187, 33.481", \
            "9.105, 11.838, 19.240, 35.676" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "13.232, 17.348, 30.570, 64.608", \
            "14.496, 18.249, 30.979, 64.610", \
            "19.241, 22.538, 33.293, 65.272", \
            "34.658, 36.739, 44.696, 71.222" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.822, 8.209, 15.561, 32.785", \
            "7.210, 9.059, 15.369, 32.754", \
            "8.980, 11.198, 17.306, 33.091", \
            "10.709, 13.456, 20.888, 37.088" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.049, 15.931, 30.450, 64.860", \
            "9.704, 15.294, 29.486, 64.660", \
            "15.778, 18.300, 29.890, 63.738", \
            "32.584, 34.411, 41.528, 67.631" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "9.266, 11.415, 18.240, 35.500", \
            "9.470, 11.683, 18.310, 35.422", \
            "9.275, 11.588, 18.455, 35.482", \
            "6.518, 9.833, 18.301, 36.141" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "15.287, 18.965, 31.486, 64.984", \
            "16.461, 19.760, 31.824, 65.028", \
            "19.128, 22.264, 33.227, 65.532", \
            "25.241, 28.993, 40.234, 69.995" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.658, 13.255, 20.395, 37.676", \
            "10.638, 12.689, 19.856, 37.339", \
            "11.213, 13.629, 20.120, 36.654", \
            "8.063, 11.618, 20.376, 37.915" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.207, 16.064, 30.199, 64.569", \
            "9.292, 14.631, 29.268, 64.491", \
            "11.147, 14.508, 27.397, 62.932", \
            "18.668, 22.449, 33.295, 63.050" \
          );
        }
      }
    }
  }
}
