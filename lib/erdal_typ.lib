/* Written by python -m erdal.characterize; do not edit. */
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
    cell_leakage_power : 7779935130;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : output; capacitance : 0.009638; }
    pin (VBB) { direction : output; capacitance : 0.009410; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    cell_leakage_power : 7298929256;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A & !A_N";
      value : 7298839119;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 7299019393;
    }
    pin (VCS) { direction : input; capacitance : 0.011657; }
    pin (VBB) { direction : input; capacitance : 0.010240; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009006;
      complementary_pin : "A_N";
      internal_power () {
        rise_power (scalar) { values ("0.000018"); }
        fall_power (scalar) { values ("0.000171"); }
      }
    }
    pin (A_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.008778;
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
            "0.003035, 0.003773, 0.005515, 0.008707", \
            "0.003623, 0.004337, 0.005987, 0.009162", \
            "0.004300, 0.005069, 0.006985, 0.010468", \
            "0.005212, 0.005971, 0.008048, 0.012349" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.004926, 0.005037, 0.006162, 0.009683", \
            "0.006952, 0.007169, 0.007972, 0.010953", \
            "0.011633, 0.011603, 0.012163, 0.014614", \
            "0.025847, 0.025760, 0.025818, 0.027157" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003814, 0.005569, 0.012460, 0.030064", \
            "0.003960, 0.005423, 0.011410, 0.028999", \
            "0.003805, 0.004951, 0.009437, 0.025393", \
            "0.003149, 0.004065, 0.007318, 0.018765" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003063, 0.005611, 0.015033, 0.037736", \
            "0.004814, 0.006157, 0.014609, 0.037812", \
            "0.010063, 0.010426, 0.015193, 0.037278", \
            "0.024465, 0.024502, 0.025668, 0.038483" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.003035, 0.003773, 0.005515, 0.008707", \
            "0.003623, 0.004337, 0.005987, 0.009162", \
            "0.004300, 0.005069, 0.006985, 0.010468", \
            "0.005212, 0.005971, 0.008048, 0.012349" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.004926, 0.005037, 0.006162, 0.009683", \
            "0.006952, 0.007169, 0.007972, 0.010953", \
            "0.011633, 0.011603, 0.012163, 0.014614", \
            "0.025847, 0.025760, 0.025818, 0.027157" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003814, 0.005569, 0.012460, 0.030064", \
            "0.003960, 0.005423, 0.011410, 0.028999", \
            "0.003805, 0.004951, 0.009437, 0.025393", \
            "0.003149, 0.004065, 0.007318, 0.018765" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003063, 0.005611, 0.015033, 0.037736", \
            "0.004814, 0.006157, 0.014609, 0.037812", \
            "0.010063, 0.010426, 0.015193, 0.037278", \
            "0.024465, 0.024502, 0.025668, 0.038483" \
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
            "0.002972, 0.003715, 0.005460, 0.008651", \
            "0.003306, 0.004021, 0.005682, 0.008869", \
            "0.003412, 0.004178, 0.006086, 0.009566", \
            "0.002936, 0.003693, 0.005767, 0.010061" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.004874, 0.005002, 0.006150, 0.009682", \
            "0.006834, 0.007038, 0.007874, 0.010889", \
            "0.011579, 0.011557, 0.012105, 0.014527", \
            "0.025841, 0.025754, 0.025804, 0.027122" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003941, 0.005695, 0.012603, 0.030263", \
            "0.004290, 0.005735, 0.011722, 0.029357", \
            "0.004636, 0.005784, 0.010273, 0.026249", \
            "0.005233, 0.006151, 0.009417, 0.020927" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003071, 0.005621, 0.015069, 0.037856", \
            "0.004803, 0.006148, 0.014664, 0.037935", \
            "0.009944, 0.010328, 0.015182, 0.037410", \
            "0.024253, 0.024290, 0.025487, 0.038484" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.002972, 0.003715, 0.005460, 0.008651", \
            "0.003306, 0.004021, 0.005682, 0.008869", \
            "0.003412, 0.004178, 0.006086, 0.009566", \
            "0.002936, 0.003693, 0.005767, 0.010061" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.004874, 0.005002, 0.006150, 0.009682", \
            "0.006834, 0.007038, 0.007874, 0.010889", \
            "0.011579, 0.011557, 0.012105, 0.014527", \
            "0.025841, 0.025754, 0.025804, 0.027122" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003941, 0.005695, 0.012603, 0.030263", \
            "0.004290, 0.005735, 0.011722, 0.029357", \
            "0.004636, 0.005784, 0.010273, 0.026249", \
            "0.005233, 0.006151, 0.009417, 0.020927" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003071, 0.005621, 0.015069, 0.037856", \
            "0.004803, 0.006148, 0.014664, 0.037935", \
            "0.009944, 0.010328, 0.015182, 0.037410", \
            "0.024253, 0.024290, 0.025487, 0.038484" \
          );
        }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 482.6304;
    cell_leakage_power : 3289590855;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "!A & !B";
      value : 3287821822;
    }
    leakage_power () {
      when : "!A & B";
      value : 3289127486;
    }
    leakage_power () {
      when : "A & !B";
      value : 3289982610;
    }
    leakage_power () {
      when : "A & B";
      value : 3291431501;
    }
    pin (VCS) { direction : input; capacitance : 0.008520; }
    pin (VBB) { direction : input; capacitance : 0.008186; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.006845;
      internal_power () {
        rise_power (scalar) { values ("0.000152"); }
        fall_power (scalar) { values ("-0.000189"); }
      }
    }
    pin (B) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.006833;
      internal_power () {
        rise_power (scalar) { values ("0.000154"); }
        fall_power (scalar) { values ("-0.000192"); }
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
            "0.004050, 0.005969, 0.011976, 0.027360", \
            "0.005035, 0.007199, 0.012948, 0.027992", \
            "0.006225, 0.008858, 0.015617, 0.030121", \
            "0.008155, 0.011054, 0.019185, 0.036318" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.006007, 0.009305, 0.021058, 0.052002", \
            "0.009570, 0.011813, 0.021954, 0.052055", \
            "0.020369, 0.021704, 0.028207, 0.054112", \
            "0.048459, 0.049153, 0.052987, 0.069420" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004112, 0.006043, 0.012171, 0.027593", \
            "0.004448, 0.006615, 0.012281, 0.027443", \
            "0.004139, 0.006786, 0.013552, 0.027949", \
            "0.002727, 0.005628, 0.013779, 0.030940" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005762, 0.009326, 0.021229, 0.052032", \
            "0.008944, 0.011127, 0.021671, 0.051954", \
            "0.019675, 0.020960, 0.027348, 0.053689", \
            "0.047801, 0.048469, 0.052252, 0.068737" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004049, 0.005969, 0.011976, 0.027360", \
            "0.005035, 0.007199, 0.012948, 0.027992", \
            "0.006225, 0.008858, 0.015617, 0.030121", \
            "0.008155, 0.011054, 0.019185, 0.036318" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.006007, 0.009305, 0.021058, 0.052002", \
            "0.009570, 0.011813, 0.021954, 0.052055", \
            "0.020369, 0.021704, 0.028207, 0.054112", \
            "0.048458, 0.049153, 0.052986, 0.069420" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004112, 0.006043, 0.012171, 0.027593", \
            "0.004448, 0.006615, 0.012281, 0.027443", \
            "0.004139, 0.006786, 0.013553, 0.027950", \
            "0.002727, 0.005628, 0.013779, 0.030940" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.005762, 0.009327, 0.021229, 0.052033", \
            "0.008945, 0.011127, 0.021671, 0.051954", \
            "0.019675, 0.020961, 0.027349, 0.053689", \
            "0.047801, 0.048470, 0.052252, 0.068737" \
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
            "0.003904, 0.005797, 0.011775, 0.027198", \
            "0.004203, 0.006337, 0.012163, 0.027180", \
            "0.004155, 0.006700, 0.013367, 0.028019", \
            "0.002961, 0.005830, 0.013842, 0.030865" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007347, 0.010650, 0.022374, 0.053398", \
            "0.011402, 0.013477, 0.023547, 0.053465", \
            "0.022033, 0.023502, 0.030179, 0.055859", \
            "0.049739, 0.050573, 0.054695, 0.071613" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004117, 0.005554, 0.011199, 0.026719", \
            "0.005186, 0.007139, 0.012123, 0.027214", \
            "0.006439, 0.008976, 0.015434, 0.029096", \
            "0.008415, 0.011284, 0.019290, 0.036091" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.004611, 0.008126, 0.021027, 0.053160", \
            "0.008366, 0.010091, 0.021238, 0.052764", \
            "0.019208, 0.020458, 0.026372, 0.053932", \
            "0.047167, 0.047908, 0.051657, 0.067669" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.003904, 0.005796, 0.011774, 0.027197", \
            "0.004203, 0.006337, 0.012163, 0.027179", \
            "0.004155, 0.006700, 0.013367, 0.028019", \
            "0.002960, 0.005829, 0.013842, 0.030865" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007347, 0.010650, 0.022374, 0.053398", \
            "0.011403, 0.013478, 0.023548, 0.053465", \
            "0.022033, 0.023502, 0.030180, 0.055859", \
            "0.049739, 0.050573, 0.054695, 0.071613" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004117, 0.005554, 0.011198, 0.026718", \
            "0.005185, 0.007139, 0.012122, 0.027214", \
            "0.006439, 0.008976, 0.015434, 0.029096", \
            "0.008414, 0.011283, 0.019290, 0.036091" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.004611, 0.008126, 0.021027, 0.053159", \
            "0.008366, 0.010091, 0.021238, 0.052763", \
            "0.019208, 0.020458, 0.026372, 0.053932", \
            "0.047167, 0.047908, 0.051657, 0.067668" \
          );
        }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    cell_leakage_power : 3292839582;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 3289057840;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 3294636986;
    }
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 3294597437;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 3289510806;
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 0.014853; }
    pin (VBB) { direction : input; capacitance : 0.012783; }
    pin (D) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.008731;
      complementary_pin : "D_N";
      internal_power () {
        rise_power (scalar) { values ("0.000518"); }
        fall_power (scalar) { values ("-0.000549"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.008771", \
            "0.011083, 0.015359" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.004146", \
            "0.004917, 0.006160" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000000, 0.000771", \
            "0.009250, 0.002453" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.000771", \
            "0.009250, 0.002453" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.008636;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.004146", \
            "0.004917, 0.006160" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.008771", \
            "0.011083, 0.015359" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.000771", \
            "0.009250, 0.002453" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000000, 0.000771", \
            "0.009250, 0.002453" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.008053;
      complementary_pin : "CLK_N";
      clock : true;
      internal_power () {
        rise_power (scalar) { values ("-0.005067"); }
        fall_power (scalar) { values ("0.003171"); }
      }
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.007906;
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
            "0.006329, 0.008065, 0.014029, 0.029460", \
            "0.006848, 0.008721, 0.014516, 0.029727", \
            "0.007992, 0.009956, 0.015693, 0.030615", \
            "0.009567, 0.012029, 0.018639, 0.033400" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.011468, 0.015287, 0.027377, 0.058394", \
            "0.012315, 0.015882, 0.027668, 0.058401", \
            "0.015736, 0.018884, 0.029278, 0.058813", \
            "0.028069, 0.030043, 0.037652, 0.062940" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004725, 0.006724, 0.013417, 0.029100", \
            "0.005820, 0.007532, 0.013063, 0.028923", \
            "0.006871, 0.008844, 0.014391, 0.028644", \
            "0.007260, 0.009724, 0.016339, 0.030904" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009318, 0.013820, 0.027015, 0.058406", \
            "0.008197, 0.013053, 0.026147, 0.058079", \
            "0.013347, 0.015845, 0.025956, 0.057216", \
            "0.026739, 0.028484, 0.035343, 0.059363" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007233, 0.009067, 0.015189, 0.030806", \
            "0.007213, 0.009185, 0.015223, 0.030709", \
            "0.006793, 0.008912, 0.015104, 0.030566", \
            "0.004659, 0.007616, 0.015052, 0.030792" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.012652, 0.016188, 0.027838, 0.058615", \
            "0.013507, 0.016657, 0.028033, 0.058625", \
            "0.014994, 0.018134, 0.028893, 0.058840", \
            "0.020323, 0.023748, 0.034029, 0.061609" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.008381, 0.010786, 0.017266, 0.033000", \
            "0.008623, 0.010484, 0.016766, 0.032702", \
            "0.008906, 0.011103, 0.017064, 0.031979", \
            "0.006463, 0.009641, 0.017360, 0.032999" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009528, 0.013982, 0.026825, 0.057990", \
            "0.007524, 0.012527, 0.025824, 0.057887", \
            "0.009389, 0.012663, 0.023953, 0.056388", \
            "0.015590, 0.019077, 0.029192, 0.056097" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007233, 0.009067, 0.015189, 0.030806", \
            "0.007213, 0.009185, 0.015223, 0.030709", \
            "0.006793, 0.008912, 0.015104, 0.030566", \
            "0.004659, 0.007616, 0.015052, 0.030792" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.012652, 0.016188, 0.027838, 0.058615", \
            "0.013507, 0.016657, 0.028033, 0.058625", \
            "0.014994, 0.018134, 0.028893, 0.058840", \
            "0.020323, 0.023748, 0.034029, 0.061609" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.008381, 0.010786, 0.017266, 0.033000", \
            "0.008623, 0.010484, 0.016766, 0.032702", \
            "0.008906, 0.011103, 0.017064, 0.031979", \
            "0.006463, 0.009641, 0.017360, 0.032999" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009528, 0.013982, 0.026825, 0.057990", \
            "0.007524, 0.012527, 0.025824, 0.057887", \
            "0.009389, 0.012663, 0.023953, 0.056388", \
            "0.015590, 0.019077, 0.029192, 0.056097" \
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
            "0.006033, 0.007767, 0.013729, 0.029167", \
            "0.006269, 0.008164, 0.014016, 0.029223", \
            "0.006896, 0.008871, 0.014619, 0.029578", \
            "0.007148, 0.009616, 0.016236, 0.030988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.011189, 0.014966, 0.027020, 0.058036", \
            "0.012183, 0.015620, 0.027342, 0.058059", \
            "0.015553, 0.018644, 0.029017, 0.058488", \
            "0.027985, 0.029902, 0.037404, 0.062666" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004746, 0.006788, 0.013482, 0.029171", \
            "0.006020, 0.007748, 0.013353, 0.029207", \
            "0.007570, 0.009570, 0.015147, 0.029490", \
            "0.009245, 0.011730, 0.018393, 0.033015" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009094, 0.013583, 0.026800, 0.058176", \
            "0.008006, 0.012880, 0.025949, 0.057907", \
            "0.013215, 0.015666, 0.025871, 0.057068", \
            "0.026668, 0.028388, 0.035207, 0.059366" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007300, 0.009153, 0.015298, 0.030947", \
            "0.007349, 0.009320, 0.015363, 0.030877", \
            "0.006991, 0.009111, 0.015323, 0.030800", \
            "0.004936, 0.007905, 0.015366, 0.031157" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.012516, 0.015974, 0.027524, 0.058234", \
            "0.013372, 0.016448, 0.027717, 0.058240", \
            "0.014943, 0.017995, 0.028615, 0.058476", \
            "0.020333, 0.023795, 0.034135, 0.061577" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.007752, 0.010168, 0.016661, 0.032377", \
            "0.008185, 0.010023, 0.016151, 0.032074", \
            "0.008492, 0.010671, 0.016574, 0.031360", \
            "0.006082, 0.009240, 0.016916, 0.032466" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009285, 0.013828, 0.026861, 0.058118", \
            "0.007197, 0.012397, 0.025838, 0.058028", \
            "0.009624, 0.012859, 0.024098, 0.056618", \
            "0.015726, 0.019157, 0.029165, 0.056084" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007300, 0.009153, 0.015298, 0.030947", \
            "0.007349, 0.009320, 0.015363, 0.030877", \
            "0.006991, 0.009111, 0.015323, 0.030800", \
            "0.004936, 0.007905, 0.015366, 0.031157" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.012516, 0.015974, 0.027524, 0.058234", \
            "0.013372, 0.016448, 0.027717, 0.058240", \
            "0.014943, 0.017995, 0.028615, 0.058476", \
            "0.020333, 0.023795, 0.034135, 0.061577" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.007752, 0.010168, 0.016661, 0.032377", \
            "0.008185, 0.010023, 0.016151, 0.032074", \
            "0.008492, 0.010671, 0.016574, 0.031360", \
            "0.006082, 0.009240, 0.016916, 0.032466" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009285, 0.013828, 0.026861, 0.058118", \
            "0.007197, 0.012397, 0.025838, 0.058028", \
            "0.009624, 0.012859, 0.024098, 0.056618", \
            "0.015726, 0.019157, 0.029165, 0.056084" \
          );
        }
      }
    }
  }
}
