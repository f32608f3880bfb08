/* Written by python -m erdal.characterize; do not edit. */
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
  operating_conditions (typ) { process : 1; voltage : 3.3; temperature : 27; }
  default_operating_conditions : typ;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  input_voltage (level_L) {
    vil : 2.260;
    vih : 2.340;
    vimin : 0;
    vimax : 3.3;
  }
  input_voltage (level_U) {
    vil : 3.100;
    vih : 3.200;
    vimin : 0;
    vimax : 3.3;
  }
  output_voltage (level_L) {
    vol : 2.260;
    voh : 2.340;
    vomin : 0;
    vomax : 3.3;
  }
  output_voltage (level_U) {
    vol : 3.100;
    voh : 3.200;
    vomin : 0;
    vomax : 3.3;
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
    cell_leakage_power : 7779.935;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : inout; capacitance : 9.638; }
    pin (VBB) { direction : inout; capacitance : 9.410; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    cell_leakage_power : 7298.929;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A & !A_N";
      value : 7298.839;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 7299.019;
    }
    pin (VCS) { direction : inout; capacitance : 11.657; }
    pin (VBB) { direction : inout; capacitance : 10.240; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 9.006;
      internal_power () {
        rise_power (scalar) { values ("0.018"); }
        fall_power (scalar) { values ("0.171"); }
      }
    }
    pin (A_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 8.778;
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
            "3.035, 3.773, 5.515, 8.707", \
            "3.623, 4.337, 5.987, 9.162", \
            "4.300, 5.069, 6.985, 10.468", \
            "5.212, 5.971, 8.048, 12.349" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "4.926, 5.037, 6.162, 9.683", \
            "6.952, 7.169, 7.972, 10.953", \
            "11.633, 11.603, 12.163, 14.614", \
            "25.847, 25.760, 25.818, 27.157" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.814, 5.569, 12.460, 30.064", \
            "3.960, 5.423, 11.410, 28.999", \
            "3.805, 4.951, 9.437, 25.393", \
            "3.149, 4.065, 7.318, 18.765" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "3.063, 5.611, 15.033, 37.736", \
            "4.814, 6.157, 14.609, 37.812", \
            "10.063, 10.426, 15.193, 37.278", \
            "24.465, 24.502, 25.668, 38.483" \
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
            "2.972, 3.715, 5.460, 8.651", \
            "3.306, 4.021, 5.682, 8.869", \
            "3.412, 4.178, 6.086, 9.566", \
            "2.936, 3.693, 5.767, 10.061" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "4.874, 5.002, 6.150, 9.682", \
            "6.834, 7.038, 7.874, 10.889", \
            "11.579, 11.557, 12.105, 14.527", \
            "25.841, 25.754, 25.804, 27.122" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "3.941, 5.695, 12.603, 30.263", \
            "4.290, 5.735, 11.722, 29.357", \
            "4.636, 5.784, 10.273, 26.249", \
            "5.233, 6.151, 9.417, 20.927" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "3.071, 5.621, 15.069, 37.856", \
            "4.803, 6.148, 14.664, 37.935", \
            "9.944, 10.328, 15.182, 37.410", \
            "24.253, 24.290, 25.487, 38.484" \
          );
        }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 482.6304;
    cell_leakage_power : 3289.591;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "!A & !B";
      value : 3287.822;
    }
    leakage_power () {
      when : "!A & B";
      value : 3289.127;
    }
    leakage_power () {
      when : "A & !B";
      value : 3289.983;
    }
    leakage_power () {
      when : "A & B";
      value : 3291.432;
    }
    pin (VCS) { direction : inout; capacitance : 8.520; }
    pin (VBB) { direction : inout; capacitance : 8.186; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 6.845;
      internal_power () {
        rise_power (scalar) { values ("0.152"); }
        fall_power (scalar) { values ("-0.189"); }
      }
    }
    pin (B) {
      direction : input;
      input_voltage : level_U;
      capacitance : 6.833;
      internal_power () {
        rise_power (scalar) { values ("0.154"); }
        fall_power (scalar) { values ("-0.192"); }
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
            "4.050, 5.969, 11.976, 27.360", \
            "5.035, 7.199, 12.948, 27.992", \
            "6.225, 8.858, 15.617, 30.121", \
            "8.155, 11.054, 19.185, 36.318" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "6.007, 9.305, 21.058, 52.002", \
            "9.570, 11.813, 21.954, 52.055", \
            "20.369, 21.704, 28.207, 54.112", \
            "48.459, 49.153, 52.987, 69.420" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.112, 6.043, 12.171, 27.593", \
            "4.448, 6.615, 12.281, 27.443", \
            "4.139, 6.786, 13.552, 27.949", \
            "2.727, 5.628, 13.779, 30.940" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.762, 9.326, 21.229, 52.032", \
            "8.944, 11.127, 21.671, 51.954", \
            "19.675, 20.960, 27.348, 53.689", \
            "47.801, 48.469, 52.252, 68.737" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "4.049, 5.969, 11.976, 27.360", \
            "5.035, 7.199, 12.948, 27.992", \
            "6.225, 8.858, 15.617, 30.121", \
            "8.155, 11.054, 19.185, 36.318" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "6.007, 9.305, 21.058, 52.002", \
            "9.570, 11.813, 21.954, 52.055", \
            "20.369, 21.704, 28.207, 54.112", \
            "48.458, 49.153, 52.986, 69.420" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.112, 6.043, 12.171, 27.593", \
            "4.448, 6.615, 12.281, 27.443", \
            "4.139, 6.786, 13.553, 27.950", \
            "2.727, 5.628, 13.779, 30.940" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "5.762, 9.327, 21.229, 52.033", \
            "8.945, 11.127, 21.671, 51.954", \
            "19.675, 20.961, 27.349, 53.689", \
            "47.801, 48.470, 52.252, 68.737" \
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
            "3.904, 5.797, 11.775, 27.198", \
            "4.203, 6.337, 12.163, 27.180", \
            "4.155, 6.700, 13.367, 28.019", \
            "2.961, 5.830, 13.842, 30.865" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "7.347, 10.650, 22.374, 53.398", \
            "11.402, 13.477, 23.547, 53.465", \
            "22.033, 23.502, 30.179, 55.859", \
            "49.739, 50.573, 54.695, 71.613" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.117, 5.554, 11.199, 26.719", \
            "5.186, 7.139, 12.123, 27.214", \
            "6.439, 8.976, 15.434, 29.096", \
            "8.415, 11.284, 19.290, 36.091" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "4.611, 8.126, 21.027, 53.160", \
            "8.366, 10.091, 21.238, 52.764", \
            "19.208, 20.458, 26.372, 53.932", \
            "47.167, 47.908, 51.657, 67.669" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "3.904, 5.796, 11.774, 27.197", \
            "4.203, 6.337, 12.163, 27.179", \
            "4.155, 6.700, 13.367, 28.019", \
            "2.960, 5.829, 13.842, 30.865" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "7.347, 10.650, 22.374, 53.398", \
            "11.403, 13.478, 23.548, 53.465", \
            "22.033, 23.502, 30.180, 55.859", \
            "49.739, 50.573, 54.695, 71.613" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.117, 5.554, 11.198, 26.718", \
            "5.185, 7.139, 12.122, 27.214", \
            "6.439, 8.976, 15.434, 29.096", \
            "8.414, 11.283, 19.290, 36.091" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "4.611, 8.126, 21.027, 53.159", \
            "8.366, 10.091, 21.238, 52.763", \
            "19.208, 20.458, 26.372, 53.932", \
            "47.167, 47.908, 51.657, 67.668" \
          );
        }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    cell_leakage_power : 3292.840;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 3289.058;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 3294.637;
    }
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 3294.597;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 3289.511;
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : inout; capacitance : 14.853; }
    pin (VBB) { direction : inout; capacitance : 12.783; }
    pin (D) {
      direction : input;
      input_voltage : level_U;
      capacitance : 8.731;
      internal_power () {
        rise_power (scalar) { values ("0.518"); }
        fall_power (scalar) { values ("-0.549"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "6.109, 8.771", \
            "11.083, 15.359" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "6.109, 4.146", \
            "4.917, 6.160" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000, 0.771", \
            "9.250, 2.453" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.630, 0.771", \
            "9.250, 2.453" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 8.636;
    }
    pin (CLK) {
      direction : input;
      input_voltage : level_L;
      capacitance : 8.053;
      clock : true;
      internal_power () {
        rise_power (scalar) { values ("-5.067"); }
        fall_power (scalar) { values ("3.171"); }
      }
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : level_L;
      capacitance : 7.906;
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
            "6.329, 8.065, 14.029, 29.460", \
            "6.848, 8.721, 14.516, 29.727", \
            "7.992, 9.956, 15.693, 30.615", \
            "9.567, 12.029, 18.639, 33.400" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.468, 15.287, 27.377, 58.394", \
            "12.315, 15.882, 27.668, 58.401", \
            "15.736, 18.884, 29.278, 58.813", \
            "28.069, 30.043, 37.652, 62.940" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.725, 6.724, 13.417, 29.100", \
            "5.820, 7.532, 13.063, 28.923", \
            "6.871, 8.844, 14.391, 28.644", \
            "7.260, 9.724, 16.339, 30.904" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.318, 13.820, 27.015, 58.406", \
            "8.197, 13.053, 26.147, 58.079", \
            "13.347, 15.845, 25.956, 57.216", \
            "26.739, 28.484, 35.343, 59.363" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "7.233, 9.067, 15.189, 30.806", \
            "7.213, 9.185, 15.223, 30.709", \
            "6.793, 8.912, 15.104, 30.566", \
            "4.659, 7.616, 15.052, 30.792" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.652, 16.188, 27.838, 58.615", \
            "13.507, 16.657, 28.033, 58.625", \
            "14.994, 18.134, 28.893, 58.840", \
            "20.323, 23.748, 34.029, 61.609" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8.381, 10.786, 17.266, 33.000", \
            "8.623, 10.484, 16.766, 32.702", \
            "8.906, 11.103, 17.064, 31.979", \
            "6.463, 9.641, 17.360, 32.999" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.528, 13.982, 26.825, 57.990", \
            "7.524, 12.527, 25.824, 57.887", \
            "9.389, 12.663, 23.953, 56.388", \
            "15.590, 19.077, 29.192, 56.097" \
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
            "6.033, 7.767, 13.729, 29.167", \
            "6.269, 8.164, 14.016, 29.223", \
            "6.896, 8.871, 14.619, 29.578", \
            "7.148, 9.616, 16.236, 30.988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.189, 14.966, 27.020, 58.036", \
            "12.183, 15.620, 27.342, 58.059", \
            "15.553, 18.644, 29.017, 58.488", \
            "27.985, 29.902, 37.404, 62.666" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.746, 6.788, 13.482, 29.171", \
            "6.020, 7.748, 13.353, 29.207", \
            "7.570, 9.570, 15.147, 29.490", \
            "9.245, 11.730, 18.393, 33.015" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.094, 13.583, 26.800, 58.176", \
            "8.006, 12.880, 25.949, 57.907", \
            "13.215, 15.666, 25.871, 57.068", \
            "26.668, 28.388, 35.207, 59.366" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "7.300, 9.153, 15.298, 30.947", \
            "7.349, 9.320, 15.363, 30.877", \
            "6.991, 9.111, 15.323, 30.800", \
            "4.936, 7.905, 15.366, 31.157" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "12.516, 15.974, 27.524, 58.234", \
            "13.372, 16.448, 27.717, 58.240", \
            "14.943, 17.995, 28.615, 58.476", \
            "20.333, 23.795, 34.135, 61.577" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.752, 10.168, 16.661, 32.377", \
            "8.185, 10.023, 16.151, 32.074", \
            "8.492, 10.671, 16.574, 31.360", \
            "6.082, 9.240, 16.916, 32.466" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.285, 13.828, 26.861, 58.118", \
            "7.197, 12.397, 25.838, 58.028", \
            "9.624, 12.859, 24.098, 56.618", \
            "15.726, 19.157, 29.165, 56.084" \
          );
        }
      }
    }
  }
}
