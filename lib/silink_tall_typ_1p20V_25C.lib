/* silink_tall_typ_1p20V_25C: characterized with ngspice on the IHP SG13G2 models (tt), 1.2 V, 25 C.
   Delay 50 % in to 50 % out; transition 20 %-80 %; ramps are PWL rail to rail over slew / 0.6.
   internal_power: supply energy of the transition window minus static power and minus
   C_load * VDD^2 on output rise. setup/hold: scalar at 0.1 ns clock and data
   transition, output right within 20% of VDD. */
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
    cell_leakage_power : 17.338;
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
        fall_power (scalar) { values ("0.032781"); }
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
        rise_constraint (scalar) { values ("-0.11852"); }
        fall_constraint (scalar) { values ("-0.1284"); }
      }
      timing () {
        related_pin : "A";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.19753"); }
        fall_constraint (scalar) { values ("0.17284"); }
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
          values ("0.30972, 0.35583, 0.49512", \
            "0.34139, 0.38811, 0.52816", \
            "0.43482, 0.48221, 0.62314");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10111, 0.14764, 0.32098", \
            "0.10373, 0.14991, 0.32203", \
            "0.10714, 0.15259, 0.32328");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.63383, 0.69504, 0.8935", \
            "0.66455, 0.72576, 0.92428", \
            "0.7466, 0.8078, 1.0064");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10901, 0.16969, 0.41044", \
            "0.1094, 0.16996, 0.41051", \
            "0.10958, 0.16999, 0.41051");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.010291, 0.010258, 0.010042", \
            "0.0097696, 0.0097305, 0.009543", \
            "0.0095957, 0.00954, 0.0093994");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.014293, 0.014549, 0.013655", \
            "0.013533, 0.013788, 0.013073", \
            "0.013005, 0.013258, 0.013198");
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
          values ("0.4165, 0.46436, 0.6064", \
            "0.44627, 0.4947, 0.63741", \
            "0.52789, 0.57648, 0.71977");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.13148, 0.17538, 0.34373", \
            "0.13435, 0.1777, 0.34467", \
            "0.13674, 0.17961, 0.34545");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.53641, 0.59442, 0.79033", \
            "0.56918, 0.62723, 0.82317", \
            "0.66381, 0.7219, 0.91816");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.12269, 0.18492, 0.42852", \
            "0.12309, 0.18516, 0.4285", \
            "0.12314, 0.18524, 0.42851");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.01457, 0.014549, 0.014155", \
            "0.013811, 0.013788, 0.013512", \
            "0.013301, 0.013258, 0.013182");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.010013, 0.010258, 0.0099289", \
            "0.009486, 0.0097305, 0.0095032", \
            "0.0092965, 0.00954, 0.0096987");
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
          values ("0.0059396, 0.0063526, 0.0066238", \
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
    cell_leakage_power : 21.015;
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
        rise_constraint (scalar) { values ("0.13086"); }
        fall_constraint (scalar) { values ("0.05679"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.12593"); }
        fall_constraint (scalar) { values ("-0.041975"); }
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
        fall_power (scalar) { values ("0.029152"); }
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
          values ("0.37022, 0.41013, 0.53736", \
            "0.40563, 0.44564, 0.57281", \
            "0.53004, 0.57001, 0.69716");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.042582, 0.083618, 0.25816", \
            "0.04347, 0.084, 0.2582", \
            "0.043481, 0.084088, 0.25825");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.48771, 0.52391, 0.62897", \
            "0.52258, 0.55885, 0.66388", \
            "0.64621, 0.68249, 0.78749");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.038021, 0.070392, 0.20004", \
            "0.03902, 0.070886, 0.20015", \
            "0.038936, 0.070575, 0.20013");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.03935, 0.039574, 0.039679", \
            "0.038575, 0.038798, 0.03894", \
            "0.036699, 0.03692, 0.037156");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.027596, 0.027891, 0.028164", \
            "0.025632, 0.025925, 0.026197", \
            "0.019408, 0.019701, 0.019973");
        }
      }
    }
  }
  cell (tall_div2) {
    area : 105.84;
    cell_leakage_power : 30.316;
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
        fall_power (scalar) { values ("0.044553"); }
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
          values ("0.43206, 0.47724, 0.60716", \
            "0.46737, 0.51264, 0.64253", \
            "0.59127, 0.63655, 0.76644");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.049858, 0.089878, 0.25947", \
            "0.050774, 0.090196, 0.25951", \
            "0.050858, 0.090447, 0.25957");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.53511, 0.57796, 0.68953", \
            "0.56993, 0.61283, 0.7244", \
            "0.69335, 0.73631, 0.84787");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.046417, 0.07977, 0.20518", \
            "0.047322, 0.080268, 0.20529", \
            "0.047033, 0.080224, 0.20528");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.050847, 0.051033, 0.050982", \
            "0.050377, 0.050562, 0.050583", \
            "0.049618, 0.049801, 0.050003");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.049442, 0.049682, 0.049977", \
            "0.04898, 0.049219, 0.049513", \
            "0.048399, 0.048639, 0.048934");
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
          values ("-0.0013184, -0.00095729, -0.00075523", \
            "-0.0017049, -0.0014387, -0.0010221", \
            "-0.0010886, -0.0012644, -0.0012449");
        }
      }
    }
  }
  cell (tall_tdc_dl) {
    area : 120.96;
    cell_leakage_power : 21.798;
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
        rise_constraint (scalar) { values ("0.31358"); }
        fall_constraint (scalar) { values ("0.22469"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.30617"); }
        fall_constraint (scalar) { values ("-0.20988"); }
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
        fall_power (scalar) { values ("0.029926"); }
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
          values ("0.063398, 0.11141, 0.29309", \
            "0.063697, 0.1116, 0.29316", \
            "0.070528, 0.11504, 0.29421");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10421, 0.13271, 0.23402", \
            "0.13712, 0.16574, 0.26734", \
            "0.22132, 0.25137, 0.35463");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.051612, 0.087292, 0.22351", \
            "0.05218, 0.087574, 0.22358", \
            "0.061402, 0.093904, 0.22603");
        }
      }
      internal_power () {
        related_pin : "IN";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.028948, 0.028981, 0.028777", \
            "0.028324, 0.028383, 0.028295", \
            "0.028297, 0.028351, 0.028363");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.035111, 0.035144, 0.034968", \
            "0.034589, 0.034663, 0.034581", \
            "0.034613, 0.034706, 0.034762");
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
          values ("0.37165, 0.41153, 0.53876", \
            "0.40678, 0.44674, 0.57391", \
            "0.532, 0.57198, 0.6991");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.042641, 0.083705, 0.25825", \
            "0.043356, 0.084042, 0.25831", \
            "0.043693, 0.084079, 0.25832");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.49142, 0.5276, 0.63265", \
            "0.52648, 0.56273, 0.66773", \
            "0.65046, 0.68667, 0.79169");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.038096, 0.070464, 0.20011", \
            "0.038964, 0.070656, 0.20018", \
            "0.038708, 0.070966, 0.20018");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("-0.0027822, -0.0025573, -0.0024556", \
            "-0.0071821, -0.0069583, -0.0068189", \
            "-0.022778, -0.022556, -0.022322");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0038412, 0.0041332, 0.0044058", \
            "-0.00029987, -9.9507e-06, 0.00026144", \
            "-0.01496, -0.014671, -0.014399");
        }
      }
    }
  }
  cell (tall_tdc_vn) {
    area : 193.54;
    cell_leakage_power : 16.563;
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
        rise_constraint (scalar) { values ("-0.14568"); }
        fall_constraint (scalar) { values ("-0.17531"); }
      }
      timing () {
        related_pin : "INF";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.17531"); }
        fall_constraint (scalar) { values ("0.22716"); }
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
        fall_power (scalar) { values ("0.047153"); }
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
          values ("0.12502, 0.18202, 0.36716", \
            "0.15674, 0.21295, 0.39858", \
            "0.24814, 0.30585, 0.49184");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.050603, 0.11779, 0.36808", \
            "0.051216, 0.1179, 0.36814", \
            "0.060866, 0.12278, 0.36854");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15028, 0.19321, 0.31115", \
            "0.18226, 0.22493, 0.34303", \
            "0.30043, 0.34558, 0.46504");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.045376, 0.085232, 0.22071", \
            "0.045974, 0.085543, 0.22079", \
            "0.054966, 0.091439, 0.22195");
        }
      }
      internal_power () {
        related_pin : "INS";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.04563, 0.046123, 0.046048", \
            "0.045623, 0.046022, 0.046078", \
            "0.045752, 0.045989, 0.046261");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.030205, 0.030717, 0.030669", \
            "0.029729, 0.030191, 0.030219", \
            "0.029612, 0.029901, 0.030155");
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
          values ("0.11058, 0.14814, 0.27669", \
            "0.14533, 0.18251, 0.31138", \
            "0.25116, 0.29006, 0.41933");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.046103, 0.093542, 0.27231", \
            "0.046784, 0.093783, 0.27236", \
            "0.056867, 0.099244, 0.27324");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.12268, 0.15708, 0.26516", \
            "0.15569, 0.18996, 0.29828", \
            "0.25965, 0.29682, 0.40705");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0443, 0.081039, 0.21458", \
            "0.044793, 0.081425, 0.21467", \
            "0.055637, 0.08894, 0.21664");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.024674, 0.024817, 0.024877", \
            "0.024677, 0.02479, 0.024891", \
            "0.025721, 0.025757, 0.025862");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.044612, 0.045004, 0.045217", \
            "0.044013, 0.044375, 0.04466", \
            "0.043639, 0.043912, 0.044291");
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
          values ("0.49721, 0.545, 0.68495", \
            "0.53202, 0.57983, 0.71978", \
            "0.64195, 0.68983, 0.82984");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10167, 0.14967, 0.32792", \
            "0.1023, 0.1499, 0.32791", \
            "0.10251, 0.15008, 0.32798");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.68855, 0.74606, 0.94085", \
            "0.7233, 0.78078, 0.97556", \
            "0.83233, 0.88981, 1.0846");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.092632, 0.15606, 0.40211", \
            "0.092914, 0.15621, 0.40217", \
            "0.092897, 0.15623, 0.40217");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.022972, 0.022949, 0.022867", \
            "0.022279, 0.022256, 0.022204", \
            "0.020796, 0.020777, 0.020777");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.028195, 0.028477, 0.027481", \
            "0.027589, 0.027873, 0.027035", \
            "0.026423, 0.02671, 0.026488");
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
