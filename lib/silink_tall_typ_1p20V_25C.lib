/* silink_tall_typ_1p20V_25C: characterized with ngspice on the IHP SG13G2 models (tt), 1.2 V, 25 C.
   Delay 50 % in to 50 % out; transition 20 %-80 %; ramps are PWL rail to rail over slew / 0.6.
   internal_power: supply energy of the transition window minus static power and minus
   C_load * VDD^2 on output rise. setup/hold: scalar at 0.1 ns clock and data
   transition, the data-to-clock time at a 10% clock-to-Q push-out (clock-to-Q at most
   1.1 x its value with the data 1.2 ns away, output right within 20% of VDD).
   leakage: the static power settled (a run of 2000 ns, its last fifth within 1%
   of the fifth before) per state; cell_leakage_power their mean. */
library (silink_tall_typ_1p20V_25C) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
    tree_type : balanced_tree;
  }
  default_operating_conditions : typ_1p20V_25C;
  default_max_transition : 0.4;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VDDQ, 1.2);
  voltage_map (VBN, 0.7);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (tall_arb) {
    area : 154.22;
    cell_leakage_power : 0.28152;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 0.2488;
    }
    leakage_power () {
      when : "!A&!B&Q";
      value : 0.24915;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 0.26282;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 0.26317;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 0.32909;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 0.33608;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "A";
      next_state : "B";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.018713;
      rise_capacitance : 0.018658;
      fall_capacitance : 0.018768;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.033008"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.018193;
      rise_capacitance : 0.018047;
      fall_capacitance : 0.018338;
      timing () {
        related_pin : "A";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.0098765"); }
        fall_constraint (scalar) { values ("0.066667"); }
      }
      timing () {
        related_pin : "A";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.34568"); }
        fall_constraint (scalar) { values ("0.23704"); }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.30996, 0.35607, 0.49536", \
            "0.34175, 0.38848, 0.52852", \
            "0.43527, 0.48266, 0.62359");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10111, 0.14764, 0.32098", \
            "0.10375, 0.1499, 0.32202", \
            "0.10712, 0.15259, 0.32329");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.63407, 0.69528, 0.89374", \
            "0.6649, 0.72611, 0.92463", \
            "0.74698, 0.80818, 1.0068");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10901, 0.16969, 0.41044", \
            "0.10942, 0.16995, 0.41051", \
            "0.10959, 0.16997, 0.4105");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.010353, 0.010318, 0.010138", \
            "0.0098339, 0.0097933, 0.0096102", \
            "0.009664, 0.0096068, 0.0094605");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.014341, 0.014594, 0.014876", \
            "0.013581, 0.013833, 0.014133", \
            "0.013053, 0.013304, 0.01364");
        }
      }
    }
    pin (QB) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.41674, 0.4646, 0.60663", \
            "0.44662, 0.49505, 0.63776", \
            "0.52828, 0.57687, 0.72017");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.13149, 0.17538, 0.34373", \
            "0.13436, 0.17769, 0.34466", \
            "0.13674, 0.17959, 0.34545");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.53665, 0.59467, 0.79056", \
            "0.56955, 0.6276, 0.82352", \
            "0.66426, 0.72235, 0.91861");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.12269, 0.18492, 0.42852", \
            "0.12309, 0.18516, 0.42849", \
            "0.12311, 0.18525, 0.42852");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.014618, 0.014594, 0.014462", \
            "0.013859, 0.013833, 0.013709", \
            "0.01335, 0.013304, 0.01318");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.010077, 0.010319, 0.010574", \
            "0.0095519, 0.0097933, 0.010056", \
            "0.0093666, 0.0096068, 0.0098973");
        }
      }
    }
  }
  cell (tall_buf_1) {
    area : 24.192;
    cell_leakage_power : 0.09208;
    leakage_power () {
      when : "!A";
      value : 0.10464;
    }
    leakage_power () {
      when : "A";
      value : 0.079519;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0049521;
      rise_capacitance : 0.0049517;
      fall_capacitance : 0.0049524;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.075352, 0.1005, 0.18472", \
            "0.11022, 0.13484, 0.21912", \
            "0.19875, 0.22687, 0.31154");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.026305, 0.056573, 0.17552", \
            "0.027628, 0.056913, 0.17556", \
            "0.041251, 0.065024, 0.17762");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.084233, 0.10717, 0.17594", \
            "0.11759, 0.14031, 0.20924", \
            "0.20412, 0.23065, 0.3022");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.025705, 0.048171, 0.13479", \
            "0.02709, 0.048746, 0.13494", \
            "0.039672, 0.058643, 0.13934");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0059397, 0.0063526, 0.0066238", \
            "0.0054239, 0.0057165, 0.0060595", \
            "0.0055201, 0.0056619, 0.0059673");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.012568, 0.013, 0.013249", \
            "0.01211, 0.012447, 0.012783", \
            "0.012246, 0.012423, 0.012778");
        }
      }
    }
  }
  cell (tall_dco_cs) {
    area : 151.2;
    cell_leakage_power : 25903;
    leakage_power () {
      when : "!EN&!C0&!C1&!C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&!C0&!C1&C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&!C0&C1&!C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&!C0&C1&C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&C0&!C1&!C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&C0&!C1&C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&C0&C1&!C2";
      value : 25903;
    }
    leakage_power () {
      when : "!EN&C0&C1&C2";
      value : 25903;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDQ) {
      voltage_name : VDDQ;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VBN) {
      voltage_name : VBN;
      pg_type : primary_power;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0058104;
      rise_capacitance : 0.0059161;
      fall_capacitance : 0.0057047;
    }
    pin (C0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036564;
      rise_capacitance : 0.0036679;
      fall_capacitance : 0.0036449;
    }
    pin (C1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021316;
      rise_capacitance : 0.0021466;
      fall_capacitance : 0.0021166;
    }
    pin (C2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022972;
      rise_capacitance : 0.0023022;
      fall_capacitance : 0.0022922;
    }
    pin (OUT) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
    }
  }
  cell (tall_dff_samp) {
    area : 105.84;
    cell_leakage_power : 0.32902;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 0.34169;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 0.33422;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 0.33397;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 0.37324;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 0.29779;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 0.2932;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0059136;
      rise_capacitance : 0.0059471;
      fall_capacitance : 0.0058802;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.19753"); }
        fall_constraint (scalar) { values ("0.091358"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.11605"); }
        fall_constraint (scalar) { values ("0.054321"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.005466;
      rise_capacitance : 0.0054663;
      fall_capacitance : 0.0054657;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.029221"); }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.37016, 0.41007, 0.5373", \
            "0.40556, 0.44557, 0.57274", \
            "0.53002, 0.57, 0.69715");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.042599, 0.083619, 0.25816", \
            "0.04349, 0.084002, 0.2582", \
            "0.0435, 0.08409, 0.25825");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.48769, 0.5239, 0.62895", \
            "0.52253, 0.5588, 0.66383", \
            "0.64618, 0.68246, 0.78747");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.03802, 0.070391, 0.20004", \
            "0.039015, 0.070888, 0.20015", \
            "0.038939, 0.070574, 0.20013");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.042942, 0.043166, 0.043465", \
            "0.042487, 0.042711, 0.043009", \
            "0.041795, 0.042017, 0.042316");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.044611, 0.044905, 0.04518", \
            "0.044144, 0.044437, 0.044709", \
            "0.043548, 0.043841, 0.044113");
        }
      }
    }
  }
  cell (tall_div2) {
    area : 105.84;
    cell_leakage_power : 0.36516;
    leakage_power () {
      when : "!CLK&!Q";
      value : 0.38816;
    }
    leakage_power () {
      when : "CLK&Q";
      value : 0.34216;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "!IQ";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0050754;
      rise_capacitance : 0.0050773;
      fall_capacitance : 0.0050735;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.048279"); }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.43206, 0.47725, 0.60717", \
            "0.46737, 0.51264, 0.64253", \
            "0.59125, 0.63654, 0.76642");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.049902, 0.089887, 0.25947", \
            "0.050813, 0.090204, 0.25951", \
            "0.050894, 0.090455, 0.25957");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.53519, 0.57806, 0.68963", \
            "0.56998, 0.61289, 0.72446", \
            "0.69341, 0.73637, 0.84794");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.046475, 0.079788, 0.20518", \
            "0.047375, 0.080287, 0.20529", \
            "0.04707, 0.080234, 0.20528");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.050903, 0.051089, 0.051408", \
            "0.050433, 0.050618, 0.050938", \
            "0.049671, 0.049855, 0.050178");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.049516, 0.049757, 0.050054", \
            "0.049052, 0.049292, 0.049588", \
            "0.048469, 0.048708, 0.049004");
        }
      }
    }
  }
  cell (tall_inv_1) {
    area : 15.12;
    cell_leakage_power : 0.047379;
    leakage_power () {
      when : "!A";
      value : 0.040662;
    }
    leakage_power () {
      when : "A";
      value : 0.054096;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0061585;
      rise_capacitance : 0.0061578;
      fall_capacitance : 0.0061592;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.030145, 0.053472, 0.13692", \
            "0.057876, 0.087007, 0.17077", \
            "0.10145, 0.16676, 0.2981");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.021047, 0.052987, 0.17287", \
            "0.038707, 0.059766, 0.17294", \
            "0.087917, 0.12821, 0.21438");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.027006, 0.045595, 0.11193", \
            "0.05506, 0.080736, 0.1477", \
            "0.10346, 0.16235, 0.27821");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.015531, 0.039268, 0.12829", \
            "0.032005, 0.047382, 0.12836", \
            "0.079115, 0.11125, 0.175");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0074263, 0.0077895, 0.0080276", \
            "0.007154, 0.0073405, 0.0077209", \
            "0.0078505, 0.0076417, 0.0075613");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("-0.0013184, -0.00095727, -0.00075522", \
            "-0.0017049, -0.0014386, -0.0010221", \
            "-0.0010886, -0.0012644, -0.0012449");
        }
      }
    }
  }
  cell (tall_tdc_dl) {
    area : 120.96;
    cell_leakage_power : 0.40704;
    leakage_power () {
      when : "!IN&!CLK&!Q";
      value : 0.42071;
    }
    leakage_power () {
      when : "!IN&!CLK&Q";
      value : 0.41312;
    }
    leakage_power () {
      when : "!IN&CLK&!Q";
      value : 0.41299;
    }
    leakage_power () {
      when : "IN&!CLK&!Q";
      value : 0.45212;
    }
    leakage_power () {
      when : "IN&!CLK&Q";
      value : 0.37659;
    }
    leakage_power () {
      when : "IN&CLK&Q";
      value : 0.36674;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IN";
    }
    pin (IN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0050122;
      rise_capacitance : 0.005012;
      fall_capacitance : 0.0050125;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.38025"); }
        fall_constraint (scalar) { values ("0.25679"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.2963"); }
        fall_constraint (scalar) { values ("-0.11358"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.005726;
      rise_capacitance : 0.0057262;
      fall_capacitance : 0.0057258;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.029994"); }
      }
    }
    pin (OUT) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IN";
      max_capacitance : 0.04;
      timing () {
        related_pin : "IN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10001, 0.13451, 0.2599", \
            "0.13383, 0.16824, 0.29414", \
            "0.2199, 0.25455, 0.38072");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.06339, 0.11141, 0.29308", \
            "0.063689, 0.1116, 0.29316", \
            "0.070521, 0.11503, 0.29421");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10422, 0.13271, 0.23402", \
            "0.13712, 0.16575, 0.26734", \
            "0.22132, 0.25137, 0.35463");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.051611, 0.087289, 0.2235", \
            "0.052179, 0.087571, 0.22358", \
            "0.061401, 0.093901, 0.22603");
        }
      }
      internal_power () {
        related_pin : "IN";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.028392, 0.028428, 0.028291", \
            "0.027766, 0.027828, 0.027798", \
            "0.02773, 0.027785, 0.027825");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.036098, 0.036132, 0.036012", \
            "0.035579, 0.035654, 0.035625", \
            "0.035611, 0.035706, 0.035788");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.37126, 0.41114, 0.53836", \
            "0.40672, 0.44668, 0.57385", \
            "0.53198, 0.57196, 0.69909");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.042633, 0.083697, 0.25825", \
            "0.043373, 0.084042, 0.25831", \
            "0.043706, 0.084081, 0.25832");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.49124, 0.52742, 0.63247", \
            "0.52609, 0.56234, 0.66734", \
            "0.65038, 0.68659, 0.79161");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.038102, 0.070466, 0.20011", \
            "0.039014, 0.070653, 0.20019", \
            "0.038685, 0.070963, 0.20018");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.042526, 0.042751, 0.043049", \
            "0.04207, 0.042294, 0.042592", \
            "0.041366, 0.041588, 0.041887");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.045092, 0.045386, 0.04566", \
            "0.044629, 0.044921, 0.045194", \
            "0.044023, 0.044315, 0.044588");
        }
      }
    }
  }
  cell (tall_tdc_vn) {
    area : 193.54;
    cell_leakage_power : 0.53975;
    leakage_power () {
      when : "!INS&!INF&!Q";
      value : 0.53692;
    }
    leakage_power () {
      when : "!INS&!INF&Q";
      value : 0.53693;
    }
    leakage_power () {
      when : "!INS&INF&!Q";
      value : 0.60078;
    }
    leakage_power () {
      when : "INS&!INF&!Q";
      value : 0.4988;
    }
    leakage_power () {
      when : "INS&!INF&Q";
      value : 0.49881;
    }
    leakage_power () {
      when : "INS&INF&Q";
      value : 0.56623;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "INF";
      next_state : "INS";
    }
    pin (INS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0056691;
      rise_capacitance : 0.0056685;
      fall_capacitance : 0.0056698;
      timing () {
        related_pin : "INF";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.069136"); }
        fall_constraint (scalar) { values ("-0.034568"); }
      }
      timing () {
        related_pin : "INF";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.24198"); }
        fall_constraint (scalar) { values ("0.28642"); }
      }
    }
    pin (INF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0055691;
      rise_capacitance : 0.005569;
      fall_capacitance : 0.0055692;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.047448"); }
      }
    }
    pin (OUTS) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "INS";
      max_capacitance : 0.04;
      timing () {
        related_pin : "INS";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.12501, 0.18202, 0.36716", \
            "0.15674, 0.21295, 0.39858", \
            "0.24814, 0.30585, 0.49184");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.050602, 0.11779, 0.36808", \
            "0.051215, 0.1179, 0.36814", \
            "0.060864, 0.12278, 0.36855");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15028, 0.1932, 0.31115", \
            "0.18225, 0.22492, 0.34303", \
            "0.30043, 0.34558, 0.46504");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.045374, 0.085229, 0.22072", \
            "0.045972, 0.085541, 0.22079", \
            "0.054965, 0.091437, 0.22196");
        }
      }
      internal_power () {
        related_pin : "INS";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.030883, 0.031443, 0.031757", \
            "0.030337, 0.030802, 0.031183", \
            "0.030039, 0.030328, 0.030703");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.030278, 0.030787, 0.031142", \
            "0.029783, 0.030243, 0.030632", \
            "0.029656, 0.029945, 0.030383");
        }
      }
    }
    pin (OUTF) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "INF";
      max_capacitance : 0.04;
      timing () {
        related_pin : "INF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.11058, 0.14814, 0.27671", \
            "0.14534, 0.18251, 0.31141", \
            "0.25116, 0.29006, 0.41936");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.046102, 0.093523, 0.27232", \
            "0.046782, 0.093766, 0.27238", \
            "0.056865, 0.099228, 0.27326");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.12268, 0.15708, 0.26516", \
            "0.15569, 0.18996, 0.29829", \
            "0.25965, 0.29681, 0.40705");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0443, 0.081038, 0.21458", \
            "0.044793, 0.081424, 0.21467", \
            "0.055637, 0.088939, 0.21664");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.045896, 0.046269, 0.046457", \
            "0.045238, 0.045552, 0.04583", \
            "0.04484, 0.045061, 0.045405");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.044601, 0.044994, 0.04518", \
            "0.044005, 0.044367, 0.04463", \
            "0.04363, 0.043905, 0.044275");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "INF";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.49851, 0.54632, 0.6863", \
            "0.53313, 0.58098, 0.72096", \
            "0.64278, 0.69068, 0.83071");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10175, 0.14974, 0.32795", \
            "0.10238, 0.15006, 0.32793", \
            "0.10257, 0.1502, 0.328");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.68878, 0.74629, 0.94109", \
            "0.72351, 0.78099, 0.97577", \
            "0.83249, 0.88998, 1.0848");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.092636, 0.15606, 0.40211", \
            "0.092918, 0.15621, 0.40217", \
            "0.092904, 0.15623, 0.40217");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.026962, 0.026927, 0.026842", \
            "0.026599, 0.026564, 0.026472", \
            "0.026363, 0.026328, 0.026302");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.031011, 0.031281, 0.031507", \
            "0.030651, 0.030921, 0.031164", \
            "0.030395, 0.030667, 0.030953");
        }
      }
    }
  }
  cell (tall_tiehi) {
    area : 15.12;
    cell_leakage_power : 0.011272;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
      max_capacitance : 0.04;
    }
  }
  cell (tall_tielo) {
    area : 15.12;
    cell_leakage_power : 0.012555;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
      max_capacitance : 0.04;
    }
  }
}
