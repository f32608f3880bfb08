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
    cell_leakage_power : 7742216892;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VCS) { direction : output; capacitance : 0.010055; }
    pin (VBB) { direction : output; capacitance : 0.010664; }
  }
  cell (erdal_buf_1) {
    area : 643.5072;
    cell_leakage_power : 7266209939;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A & !A_N";
      value : 7266303737;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 7266116140;
    }
    pin (VCS) { direction : input; capacitance : 0.011720; }
    pin (VBB) { direction : input; capacitance : 0.010994; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009361;
      complementary_pin : "A_N";
      internal_power () {
        rise_power (scalar) { values ("-0.000302"); }
        fall_power (scalar) { values ("0.000486"); }
      }
    }
    pin (A_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.009060;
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
            "0.002996, 0.003751, 0.005531, 0.008779", \
            "0.003626, 0.004334, 0.005995, 0.009209", \
            "0.004372, 0.005145, 0.007062, 0.010544", \
            "0.005370, 0.006130, 0.008209, 0.012507" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005137, 0.005234, 0.006345, 0.009871", \
            "0.007535, 0.007673, 0.008329, 0.011201", \
            "0.012020, 0.012000, 0.012577, 0.014986", \
            "0.026102, 0.026012, 0.026066, 0.027397" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003913, 0.005649, 0.012553, 0.030276", \
            "0.004123, 0.005582, 0.011558, 0.029255", \
            "0.004039, 0.005191, 0.009699, 0.025733", \
            "0.003414, 0.004333, 0.007609, 0.019161" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003134, 0.005710, 0.015202, 0.038094", \
            "0.004935, 0.006273, 0.014760, 0.038170", \
            "0.010166, 0.010533, 0.015337, 0.037578", \
            "0.024493, 0.024523, 0.025704, 0.038708" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.002996, 0.003751, 0.005531, 0.008779", \
            "0.003626, 0.004334, 0.005995, 0.009209", \
            "0.004372, 0.005145, 0.007062, 0.010544", \
            "0.005370, 0.006130, 0.008209, 0.012507" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005137, 0.005234, 0.006345, 0.009871", \
            "0.007535, 0.007673, 0.008329, 0.011201", \
            "0.012020, 0.012000, 0.012577, 0.014986", \
            "0.026102, 0.026012, 0.026066, 0.027397" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003913, 0.005649, 0.012553, 0.030276", \
            "0.004123, 0.005582, 0.011558, 0.029255", \
            "0.004039, 0.005191, 0.009699, 0.025733", \
            "0.003414, 0.004333, 0.007609, 0.019161" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003134, 0.005710, 0.015202, 0.038094", \
            "0.004935, 0.006273, 0.014760, 0.038170", \
            "0.010166, 0.010533, 0.015337, 0.037578", \
            "0.024493, 0.024523, 0.025704, 0.038708" \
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
            "0.003039, 0.003790, 0.005561, 0.008808", \
            "0.003400, 0.004107, 0.005779, 0.009004", \
            "0.003561, 0.004328, 0.006231, 0.009713", \
            "0.003126, 0.003886, 0.005966, 0.010263" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005117, 0.005234, 0.006392, 0.009966", \
            "0.007311, 0.007473, 0.008220, 0.011186", \
            "0.011960, 0.011943, 0.012525, 0.014913", \
            "0.026065, 0.025978, 0.026031, 0.027369" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004087, 0.005831, 0.012757, 0.030559", \
            "0.004492, 0.005934, 0.011927, 0.029687", \
            "0.004908, 0.006061, 0.010571, 0.026659", \
            "0.005490, 0.006418, 0.009720, 0.021359" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003205, 0.005776, 0.015286, 0.038272", \
            "0.004952, 0.006316, 0.014896, 0.038367", \
            "0.010027, 0.010444, 0.015396, 0.037828", \
            "0.024129, 0.024177, 0.025443, 0.038778" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.003039, 0.003790, 0.005561, 0.008808", \
            "0.003400, 0.004107, 0.005779, 0.009004", \
            "0.003561, 0.004328, 0.006231, 0.009713", \
            "0.003126, 0.003886, 0.005966, 0.010263" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005117, 0.005234, 0.006392, 0.009966", \
            "0.007311, 0.007473, 0.008220, 0.011186", \
            "0.011960, 0.011943, 0.012525, 0.014913", \
            "0.026065, 0.025978, 0.026031, 0.027369" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004087, 0.005831, 0.012757, 0.030559", \
            "0.004492, 0.005934, 0.011927, 0.029687", \
            "0.004908, 0.006061, 0.010571, 0.026659", \
            "0.005490, 0.006418, 0.009720, 0.021359" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003205, 0.005776, 0.015286, 0.038272", \
            "0.004952, 0.006316, 0.014896, 0.038367", \
            "0.010027, 0.010444, 0.015396, 0.037828", \
            "0.024129, 0.024177, 0.025443, 0.038778" \
          );
        }
      }
    }
  }
  cell (erdal_or2_1) {
    area : 482.6304;
    cell_leakage_power : 3273329558;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "!A & !B";
      value : 3271421555;
    }
    leakage_power () {
      when : "!A & B";
      value : 3272792893;
    }
    leakage_power () {
      when : "A & !B";
      value : 3273771481;
    }
    leakage_power () {
      when : "A & B";
      value : 3275332303;
    }
    pin (VCS) { direction : input; capacitance : 0.008584; }
    pin (VBB) { direction : input; capacitance : 0.008223; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.006758;
      internal_power () {
        rise_power (scalar) { values ("0.001131"); }
        fall_power (scalar) { values ("-0.001243"); }
      }
    }
    pin (B) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.006742;
      internal_power () {
        rise_power (scalar) { values ("0.001133"); }
        fall_power (scalar) { values ("-0.001245"); }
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
            "0.003578, 0.005567, 0.011823, 0.027839", \
            "0.003773, 0.006024, 0.012034, 0.027716", \
            "0.002846, 0.005578, 0.012593, 0.027795", \
            "-0.000620, 0.002394, 0.010844, 0.028623" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005993, 0.009477, 0.021769, 0.053955", \
            "0.009601, 0.011969, 0.022636, 0.054006", \
            "0.020246, 0.021709, 0.028785, 0.055996", \
            "0.048012, 0.048774, 0.053006, 0.071033" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004928, 0.007089, 0.013556, 0.029598", \
            "0.006106, 0.008326, 0.014333, 0.030151", \
            "0.008013, 0.010724, 0.017619, 0.032562", \
            "0.012074, 0.015071, 0.023425, 0.040901" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.006445, 0.010160, 0.022447, 0.054349", \
            "0.009058, 0.011710, 0.022753, 0.054325", \
            "0.019665, 0.020991, 0.028005, 0.055744", \
            "0.047456, 0.048175, 0.052110, 0.069669" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.003578, 0.005566, 0.011823, 0.027838", \
            "0.003772, 0.006024, 0.012033, 0.027715", \
            "0.002846, 0.005578, 0.012593, 0.027795", \
            "-0.000621, 0.002394, 0.010844, 0.028622" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005993, 0.009477, 0.021769, 0.053955", \
            "0.009601, 0.011969, 0.022636, 0.054006", \
            "0.020246, 0.021710, 0.028785, 0.055996", \
            "0.048012, 0.048774, 0.053006, 0.071033" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004927, 0.007089, 0.013555, 0.029598", \
            "0.006106, 0.008326, 0.014333, 0.030151", \
            "0.008013, 0.010723, 0.017619, 0.032562", \
            "0.012074, 0.015070, 0.023425, 0.040901" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.006443, 0.010160, 0.022447, 0.054349", \
            "0.009058, 0.011710, 0.022753, 0.054325", \
            "0.019665, 0.020991, 0.028005, 0.055745", \
            "0.047456, 0.048175, 0.052110, 0.069670" \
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
            "0.004515, 0.006474, 0.012697, 0.028713", \
            "0.005766, 0.007911, 0.013793, 0.029418", \
            "0.008024, 0.010591, 0.017308, 0.032199", \
            "0.012355, 0.015301, 0.023461, 0.040695" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007940, 0.011331, 0.023544, 0.055788", \
            "0.011764, 0.014030, 0.024600, 0.055805", \
            "0.022385, 0.023918, 0.030828, 0.057909", \
            "0.049597, 0.050508, 0.054840, 0.072474" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003674, 0.005082, 0.010627, 0.026639", \
            "0.003988, 0.005972, 0.010987, 0.026356", \
            "0.003138, 0.005744, 0.012369, 0.026337", \
            "-0.000282, 0.002692, 0.010970, 0.028300" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.004481, 0.007833, 0.021156, 0.054988", \
            "0.008428, 0.010046, 0.021244, 0.054357", \
            "0.019065, 0.020447, 0.026379, 0.055278", \
            "0.046663, 0.047483, 0.051629, 0.068358" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.004514, 0.006473, 0.012697, 0.028712", \
            "0.005766, 0.007910, 0.013792, 0.029417", \
            "0.008023, 0.010591, 0.017307, 0.032199", \
            "0.012354, 0.015301, 0.023460, 0.040694" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.007937, 0.011331, 0.023544, 0.055788", \
            "0.011764, 0.014030, 0.024601, 0.055804", \
            "0.022385, 0.023918, 0.030828, 0.057909", \
            "0.049597, 0.050508, 0.054840, 0.072473" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003674, 0.005082, 0.010626, 0.026638", \
            "0.003988, 0.005972, 0.010987, 0.026355", \
            "0.003138, 0.005744, 0.012368, 0.026336", \
            "-0.000283, 0.002692, 0.010969, 0.028299" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.004481, 0.007833, 0.021157, 0.054988", \
            "0.008428, 0.010047, 0.021244, 0.054356", \
            "0.019065, 0.020447, 0.026379, 0.055277", \
            "0.046663, 0.047483, 0.051628, 0.068357" \
          );
        }
      }
    }
  }
  cell (erdal_latch_1) {
    area : 829.7856;
    cell_leakage_power : 3276614352;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 3272849774;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 3278406340;
    }
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 3278366831;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 3273289997;
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
    pin (VCS) { direction : input; capacitance : 0.014864; }
    pin (VBB) { direction : input; capacitance : 0.012807; }
    pin (D) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.008801;
      complementary_pin : "D_N";
      internal_power () {
        rise_power (scalar) { values ("-0.000034"); }
        fall_power (scalar) { values ("0.000007"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.008771", \
            "0.010312, 0.012906" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.006458", \
            "0.004917, 0.006773" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.008771", \
            "0.010312, 0.012906" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.006458", \
            "0.004917, 0.006773" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000000, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.000000, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000630, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.008658;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.006458", \
            "0.004917, 0.006773" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.008771", \
            "0.010312, 0.012906" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.006109, 0.006458", \
            "0.004917, 0.006773" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.006109, 0.008771", \
            "0.010312, 0.012906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000000, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.000630, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.000000, 0.000771", \
            "0.009250, 0.003066" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.008032;
      complementary_pin : "CLK_N";
      clock : true;
      min_pulse_width_high : 0.008889;
      min_pulse_width_low : 0.008889;
      internal_power () {
        rise_power (scalar) { values ("-0.005046"); }
        fall_power (scalar) { values ("0.004251"); }
      }
    }
    pin (CLK_N) {
      direction : input;
      input_voltage : level_L;
      capacitance : 0.007882;
      clock : true;
      min_pulse_width_high : 0.008889;
      min_pulse_width_low : 0.008889;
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
            "0.006567, 0.008314, 0.014372, 0.030055", \
            "0.007127, 0.009003, 0.014852, 0.030311", \
            "0.008286, 0.010253, 0.016052, 0.031193", \
            "0.009931, 0.012399, 0.019043, 0.033983" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.012146, 0.016008, 0.028288, 0.059799", \
            "0.012875, 0.016549, 0.028551, 0.059798", \
            "0.016251, 0.019502, 0.030082, 0.060173", \
            "0.028363, 0.030428, 0.038293, 0.064146" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004808, 0.006875, 0.013717, 0.029661", \
            "0.005967, 0.007695, 0.013331, 0.029471", \
            "0.007118, 0.009098, 0.014695, 0.029176", \
            "0.007623, 0.010094, 0.016743, 0.031470" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009827, 0.014404, 0.027845, 0.059753", \
            "0.008378, 0.013568, 0.026913, 0.059416", \
            "0.013593, 0.016144, 0.026607, 0.058469", \
            "0.026912, 0.028724, 0.035779, 0.060421" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007877, 0.009843, 0.016121, 0.032008", \
            "0.008507, 0.010487, 0.016526, 0.032252", \
            "0.009208, 0.011194, 0.017333, 0.032956", \
            "0.008763, 0.011677, 0.019115, 0.035088" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.014076, 0.017456, 0.029060, 0.060150", \
            "0.014759, 0.017914, 0.029244, 0.060154", \
            "0.016512, 0.019491, 0.029985, 0.060355", \
            "0.020527, 0.023961, 0.034643, 0.062947" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.010099, 0.012487, 0.019048, 0.035011", \
            "0.010163, 0.012155, 0.018898, 0.035027", \
            "0.011348, 0.013555, 0.019608, 0.035081", \
            "0.010741, 0.013939, 0.021705, 0.037585" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.010201, 0.014683, 0.027662, 0.059446", \
            "0.008773, 0.013597, 0.027086, 0.059430", \
            "0.009385, 0.012844, 0.025310, 0.058203", \
            "0.014725, 0.018493, 0.029200, 0.057678" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007877, 0.009843, 0.016121, 0.032008", \
            "0.008507, 0.010487, 0.016526, 0.032252", \
            "0.009208, 0.011194, 0.017333, 0.032956", \
            "0.008763, 0.011677, 0.019115, 0.035088" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.014076, 0.017456, 0.029060, 0.060150", \
            "0.014759, 0.017914, 0.029244, 0.060154", \
            "0.016512, 0.019491, 0.029985, 0.060355", \
            "0.020527, 0.023961, 0.034643, 0.062947" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.010099, 0.012487, 0.019048, 0.035011", \
            "0.010163, 0.012155, 0.018898, 0.035027", \
            "0.011348, 0.013555, 0.019608, 0.035081", \
            "0.010741, 0.013939, 0.021705, 0.037585" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.010201, 0.014683, 0.027662, 0.059446", \
            "0.008773, 0.013597, 0.027086, 0.059430", \
            "0.009385, 0.012844, 0.025310, 0.058203", \
            "0.014725, 0.018493, 0.029200, 0.057678" \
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
            "0.006357, 0.008153, 0.014369, 0.030431", \
            "0.006641, 0.008603, 0.014647, 0.030480", \
            "0.007289, 0.009315, 0.015274, 0.030830", \
            "0.007640, 0.010171, 0.016961, 0.032232" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.011963, 0.015883, 0.028425, 0.060692", \
            "0.012830, 0.016480, 0.028730, 0.060700", \
            "0.016156, 0.019451, 0.030293, 0.061097", \
            "0.028309, 0.030378, 0.038413, 0.065012" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.004903, 0.007144, 0.014131, 0.030457", \
            "0.006253, 0.008037, 0.013974, 0.030475", \
            "0.007910, 0.009962, 0.015726, 0.030729", \
            "0.009698, 0.012247, 0.019086, 0.034200" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.009868, 0.014528, 0.028302, 0.060900", \
            "0.008385, 0.013762, 0.027366, 0.060665", \
            "0.013565, 0.016151, 0.027142, 0.059702", \
            "0.026907, 0.028754, 0.036014, 0.061698" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007903, 0.009936, 0.016381, 0.032664", \
            "0.008530, 0.010574, 0.016783, 0.032909", \
            "0.009211, 0.011273, 0.017598, 0.033621", \
            "0.008869, 0.011848, 0.019442, 0.035785" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.013875, 0.017347, 0.029226, 0.061040", \
            "0.014583, 0.017809, 0.029411, 0.061042", \
            "0.016356, 0.019397, 0.030150, 0.061247", \
            "0.020865, 0.024327, 0.035184, 0.064013" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.009982, 0.012430, 0.019140, 0.035467", \
            "0.010080, 0.012110, 0.018996, 0.035486", \
            "0.011296, 0.013544, 0.019712, 0.035548", \
            "0.010625, 0.013879, 0.021799, 0.038016" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.010217, 0.014822, 0.028150, 0.060736", \
            "0.008772, 0.013745, 0.027593, 0.060734", \
            "0.009524, 0.013038, 0.025886, 0.059558", \
            "0.014473, 0.018296, 0.029261, 0.058741" \
          );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          values ( \
            "0.007903, 0.009936, 0.016381, 0.032664", \
            "0.008530, 0.010574, 0.016783, 0.032909", \
            "0.009211, 0.011273, 0.017598, 0.033621", \
            "0.008869, 0.011848, 0.019442, 0.035785" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.013875, 0.017347, 0.029226, 0.061040", \
            "0.014583, 0.017809, 0.029411, 0.061042", \
            "0.016356, 0.019397, 0.030150, 0.061247", \
            "0.020865, 0.024327, 0.035184, 0.064013" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.009982, 0.012430, 0.019140, 0.035467", \
            "0.010080, 0.012110, 0.018996, 0.035486", \
            "0.011296, 0.013544, 0.019712, 0.035548", \
            "0.010625, 0.013879, 0.021799, 0.038016" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.010217, 0.014822, 0.028150, 0.060736", \
            "0.008772, 0.013745, 0.027593, 0.060734", \
            "0.009524, 0.013038, 0.025886, 0.059558", \
            "0.014473, 0.018296, 0.029261, 0.058741" \
          );
        }
      }
    }
  }
  cell (erdal_dbuf_1) {
    area : 829.7856;
    cell_leakage_power : 7455712610;
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    leakage_power () {
      when : "A";
      value : 7847762653;
    }
    leakage_power () {
      when : "!A";
      value : 7063662566;
    }
    pin (VCS) { direction : input; capacitance : 0.014722; }
    pin (VBB) { direction : input; capacitance : 0.017761; }
    pin (A) {
      direction : input;
      input_voltage : level_U;
      capacitance : 0.006585;
      internal_power () {
        rise_power (scalar) { values ("0.126109"); }
        fall_power (scalar) { values ("-0.116818"); }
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
            "0.004559, 0.005325, 0.007130, 0.010449", \
            "0.004645, 0.005396, 0.007267, 0.010721", \
            "0.003633, 0.004387, 0.006401, 0.010480", \
            "0.000229, 0.001004, 0.003192, 0.007991" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005490, 0.005634, 0.006730, 0.010182", \
            "0.009214, 0.009170, 0.009637, 0.012206", \
            "0.020178, 0.020099, 0.020172, 0.021492", \
            "0.048621, 0.048559, 0.048539, 0.049231" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.007266, 0.008738, 0.014707, 0.032849", \
            "0.007870, 0.009083, 0.014101, 0.031516", \
            "0.010022, 0.010974, 0.014555, 0.028115", \
            "0.014687, 0.015541, 0.018345, 0.027275" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.007177, 0.008121, 0.016207, 0.040596", \
            "0.009627, 0.010110, 0.016465, 0.040504", \
            "0.020839, 0.020871, 0.022619, 0.040617", \
            "0.049271, 0.049291, 0.049689, 0.054838" \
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
            "0.002360, 0.003322, 0.005388, 0.008883", \
            "0.000880, 0.002075, 0.004756, 0.008990", \
            "0.000312, 0.001513, 0.004346, 0.009417", \
            "0.001077, 0.002161, 0.005049, 0.010796" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.005440, 0.006002, 0.007466, 0.010846", \
            "0.011015, 0.011478, 0.012407, 0.014605", \
            "0.026541, 0.026805, 0.027055, 0.027621", \
            "0.062423, 0.062516, 0.062682, 0.062385" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.003325, 0.004210, 0.006796, 0.014268", \
            "0.003204, 0.004163, 0.007173, 0.014717", \
            "0.001742, 0.002586, 0.005536, 0.014480", \
            "-0.002136, -0.001355, 0.001176, 0.008928" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.003227, 0.003639, 0.006342, 0.017302", \
            "0.006789, 0.006918, 0.008640, 0.017559", \
            "0.016687, 0.016549, 0.016994, 0.023510", \
            "0.043515, 0.043403, 0.043233, 0.045159" \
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
