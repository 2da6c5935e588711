/* silink_tall_slow_1p08V_125C: characterized with ngspice on the IHP SG13G2 models (ss), 1.08 V, 125 C.
   Delay 50 % in to 50 % out; transition 20 %-80 %; ramps are PWL rail to rail over slew / 0.6.
   internal_power: supply energy of the transition window minus static power and minus
   C_load * VDD^2 on output rise. setup/hold: scalar at 0.1 ns clock and data
   transition, the data-to-clock time at a 10% clock-to-Q push-out (clock-to-Q at most
   1.1 x its value with the data 1.2 ns away, output right within 20% of VDD).
   leakage: the static power settled (a run of 2000 ns, its last fifth within 1%
   of the fifth before) per state; cell_leakage_power their mean. */
library (silink_tall_slow_1p08V_125C) {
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
    tree_type : balanced_tree;
  }
  default_operating_conditions : slow_1p08V_125C;
  default_max_transition : 0.4;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VDDQ, 1.08);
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
    cell_leakage_power : 1.3255;
    leakage_power () {
      when : "!A&!B&!Q";
      value : 0.93887;
    }
    leakage_power () {
      when : "!A&!B&Q";
      value : 0.93959;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 1.1723;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 1.173;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 1.7281;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 2.0009;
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
      capacitance : 0.01829;
      rise_capacitance : 0.018239;
      fall_capacitance : 0.018342;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.026562"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.018054;
      rise_capacitance : 0.017909;
      fall_capacitance : 0.018199;
      timing () {
        related_pin : "A";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.017284"); }
        fall_constraint (scalar) { values ("0.093827"); }
      }
      timing () {
        related_pin : "A";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.60741"); }
        fall_constraint (scalar) { values ("0.34321"); }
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
          values ("0.51194, 0.58495, 0.80356", \
            "0.54871, 0.62256, 0.84215", \
            "0.66047, 0.73541, 0.95635");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15797, 0.22936, 0.49452", \
            "0.1612, 0.23203, 0.4958", \
            "0.1656, 0.23595, 0.49761");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("1.054, 1.1543, 1.4855", \
            "1.0927, 1.193, 1.5243", \
            "1.1934, 1.2937, 1.625");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.17602, 0.27787, 0.682", \
            "0.17636, 0.27802, 0.68204", \
            "0.17653, 0.27816, 0.68207");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0085027, 0.008481, 0.0083763", \
            "0.008106, 0.0080818, 0.0079804", \
            "0.0078499, 0.0078157, 0.0077138");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.011732, 0.011933, 0.012177", \
            "0.011202, 0.011401, 0.011649", \
            "0.010696, 0.010894, 0.011138");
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
          values ("0.69818, 0.77446, 0.99777", \
            "0.73555, 0.81268, 1.0369", \
            "0.83507, 0.91282, 1.138");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.20816, 0.27451, 0.53024", \
            "0.21213, 0.27753, 0.53148", \
            "0.21605, 0.28079, 0.53278");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.88208, 0.97785, 1.3054", \
            "0.9203, 1.0161, 1.3437", \
            "1.034, 1.1298, 1.4577");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.19969, 0.30437, 0.71281", \
            "0.20004, 0.30455, 0.71277", \
            "0.20013, 0.30469, 0.7128");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.011942, 0.011933, 0.011865", \
            "0.01141, 0.011401, 0.011342", \
            "0.010914, 0.010894, 0.010839");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0082909, 0.0084812, 0.0086785", \
            "0.0078924, 0.0080818, 0.0082784", \
            "0.0076286, 0.0078157, 0.0080326");
        }
      }
    }
  }
  cell (tall_buf_1) {
    area : 24.192;
    cell_leakage_power : 0.49856;
    leakage_power () {
      when : "!A";
      value : 0.55333;
    }
    leakage_power () {
      when : "A";
      value : 0.4438;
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
      capacitance : 0.004823;
      rise_capacitance : 0.0048227;
      fall_capacitance : 0.0048233;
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
          values ("0.11878, 0.15809, 0.28991", \
            "0.1541, 0.19294, 0.32494", \
            "0.27372, 0.31426, 0.44615");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.041452, 0.088219, 0.27208", \
            "0.042097, 0.088536, 0.2721", \
            "0.052567, 0.093555, 0.27265");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.12961, 0.16672, 0.28073", \
            "0.16375, 0.2006, 0.31483", \
            "0.28088, 0.32016, 0.4356");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.041191, 0.078388, 0.22276", \
            "0.041907, 0.078794, 0.22284", \
            "0.051909, 0.085372, 0.22405");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0048948, 0.005218, 0.0054111", \
            "0.0045348, 0.0047944, 0.0050335", \
            "0.0042852, 0.0044543, 0.0047145");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.010148, 0.010484, 0.010662", \
            "0.0098054, 0.010097, 0.010323", \
            "0.0095701, 0.0097688, 0.010058");
        }
      }
    }
  }
  cell (tall_dco_cs) {
    area : 151.2;
    cell_leakage_power : 13721;
    leakage_power () {
      when : "!EN&!C0&!C1&!C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&!C0&!C1&C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&!C0&C1&!C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&!C0&C1&C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&C0&!C1&!C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&C0&!C1&C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&C0&C1&!C2";
      value : 13721;
    }
    leakage_power () {
      when : "!EN&C0&C1&C2";
      value : 13721;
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
      capacitance : 0.0057403;
      rise_capacitance : 0.0057841;
      fall_capacitance : 0.0056965;
    }
    pin (C0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036003;
      rise_capacitance : 0.0036132;
      fall_capacitance : 0.0035874;
    }
    pin (C1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0020769;
      rise_capacitance : 0.0020926;
      fall_capacitance : 0.0020613;
    }
    pin (C2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002243;
      rise_capacitance : 0.002248;
      fall_capacitance : 0.0022379;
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
    cell_leakage_power : 1.6501;
    leakage_power () {
      when : "!D&!CLK&!Q";
      value : 1.6854;
    }
    leakage_power () {
      when : "!D&!CLK&Q";
      value : 1.3684;
    }
    leakage_power () {
      when : "!D&CLK&!Q";
      value : 1.7233;
    }
    leakage_power () {
      when : "D&!CLK&!Q";
      value : 2.168;
    }
    leakage_power () {
      when : "D&!CLK&Q";
      value : 1.4501;
    }
    leakage_power () {
      when : "D&CLK&Q";
      value : 1.5053;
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
      capacitance : 0.0057751;
      rise_capacitance : 0.0058095;
      fall_capacitance : 0.0057407;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.34321"); }
        fall_constraint (scalar) { values ("0.14568"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.19259"); }
        fall_constraint (scalar) { values ("0.098765"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0053372;
      rise_capacitance : 0.0053375;
      fall_capacitance : 0.0053368;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.023257"); }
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
          values ("0.60466, 0.66701, 0.86592", \
            "0.64064, 0.70304, 0.90191", \
            "0.78033, 0.84274, 1.0416");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.066618, 0.13005, 0.39988", \
            "0.067278, 0.13036, 0.39991", \
            "0.067348, 0.13038, 0.39991");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.79418, 0.8529, 1.0282", \
            "0.82987, 0.8886, 1.0639", \
            "0.96714, 1.0259, 1.2012");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.06062, 0.11498, 0.3333", \
            "0.060927, 0.11519, 0.33336", \
            "0.06114, 0.11522, 0.33335");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.03464, 0.034825, 0.034225", \
            "0.034392, 0.034577, 0.034121", \
            "0.033784, 0.033968, 0.033855");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.035886, 0.036121, 0.036298", \
            "0.035627, 0.035862, 0.036048", \
            "0.035078, 0.035313, 0.035517");
        }
      }
    }
  }
  cell (tall_div2) {
    area : 105.84;
    cell_leakage_power : 1.9376;
    leakage_power () {
      when : "!CLK&!Q";
      value : 2.1707;
    }
    leakage_power () {
      when : "CLK&Q";
      value : 1.7044;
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
      capacitance : 0.0049466;
      rise_capacitance : 0.0049485;
      fall_capacitance : 0.0049446;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.033296"); }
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
          values ("0.70632, 0.77713, 0.98027", \
            "0.74219, 0.81308, 1.0162", \
            "0.8814, 0.95229, 1.1554");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.078438, 0.13989, 0.40189", \
            "0.078851, 0.1402, 0.40194", \
            "0.078799, 0.14024, 0.40194");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.87092, 0.93997, 1.1241", \
            "0.90649, 0.97558, 1.1597", \
            "1.0437, 1.1128, 1.297");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.074547, 0.1292, 0.33985", \
            "0.07504, 0.12938, 0.3399", \
            "0.074965, 0.12943, 0.33988");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.041057, 0.04122, 0.039789", \
            "0.040804, 0.040967, 0.039826", \
            "0.040169, 0.040331, 0.039884");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.03992, 0.04012, 0.040249", \
            "0.039663, 0.039863, 0.040018", \
            "0.03913, 0.03933, 0.039536");
        }
      }
    }
  }
  cell (tall_inv_1) {
    area : 15.12;
    cell_leakage_power : 0.30186;
    leakage_power () {
      when : "!A";
      value : 0.13296;
    }
    leakage_power () {
      when : "A";
      value : 0.47076;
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
      capacitance : 0.0059665;
      rise_capacitance : 0.0059659;
      fall_capacitance : 0.005967;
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
          values ("0.043502, 0.079762, 0.21009", \
            "0.077462, 0.11434, 0.24558", \
            "0.14613, 0.2257, 0.38178");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.032751, 0.082149, 0.26743", \
            "0.042355, 0.083325, 0.26748", \
            "0.10607, 0.14987, 0.28361");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.039636, 0.070411, 0.18106", \
            "0.073706, 0.10612, 0.21768", \
            "0.14513, 0.21781, 0.35789");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.025909, 0.065287, 0.21297", \
            "0.035936, 0.067105, 0.21307", \
            "0.096044, 0.13255, 0.23274");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0060496, 0.0062867, 0.0064076", \
            "0.0057118, 0.0059454, 0.0062386", \
            "0.0058081, 0.0058115, 0.0059742");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("-0.00079902, -0.00057212, -0.00046582", \
            "-0.0011913, -0.00091179, -0.00061572", \
            "-0.0011214, -0.0010973, -0.00088037");
        }
      }
    }
  }
  cell (tall_tdc_dl) {
    area : 120.96;
    cell_leakage_power : 2.0349;
    leakage_power () {
      when : "!IN&!CLK&!Q";
      value : 2.0769;
    }
    leakage_power () {
      when : "!IN&!CLK&Q";
      value : 1.76;
    }
    leakage_power () {
      when : "!IN&CLK&!Q";
      value : 2.1148;
    }
    leakage_power () {
      when : "IN&!CLK&!Q";
      value : 2.5595;
    }
    leakage_power () {
      when : "IN&!CLK&Q";
      value : 1.8416;
    }
    leakage_power () {
      when : "IN&CLK&Q";
      value : 1.8566;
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
      capacitance : 0.004883;
      rise_capacitance : 0.0048828;
      fall_capacitance : 0.0048833;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.62963"); }
        fall_constraint (scalar) { values ("0.41235"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.47654"); }
        fall_constraint (scalar) { values ("-0.17284"); }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0055971;
      rise_capacitance : 0.0055974;
      fall_capacitance : 0.0055969;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.023857"); }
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
          values ("0.15659, 0.21046, 0.40644", \
            "0.19107, 0.24502, 0.44151", \
            "0.3072, 0.36135, 0.55798");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.096923, 0.17119, 0.45132", \
            "0.09698, 0.17131, 0.45135", \
            "0.10164, 0.17313, 0.45138");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.16324, 0.21076, 0.38015", \
            "0.19689, 0.24458, 0.41476", \
            "0.31144, 0.36039, 0.53142");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.083884, 0.14392, 0.37212", \
            "0.084176, 0.14408, 0.37216", \
            "0.090835, 0.14752, 0.37245");
        }
      }
      internal_power () {
        related_pin : "IN";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.022825, 0.02284, 0.022544", \
            "0.02238, 0.022414, 0.0222", \
            "0.022059, 0.022102, 0.022031");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.028893, 0.028891, 0.026876", \
            "0.028502, 0.028527, 0.027616", \
            "0.028276, 0.028344, 0.028369");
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
          values ("0.60637, 0.66867, 0.86756", \
            "0.64237, 0.70474, 0.90359", \
            "0.78248, 0.84486, 1.0437");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.066691, 0.13016, 0.40002", \
            "0.067197, 0.13045, 0.40004", \
            "0.067239, 0.13047, 0.40004");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.80019, 0.85886, 1.0342", \
            "0.83585, 0.89456, 1.0698", \
            "0.97327, 1.032, 1.2073");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.06073, 0.1151, 0.33342", \
            "0.061318, 0.11531, 0.33344", \
            "0.06136, 0.11536, 0.33346");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.034295, 0.03448, 0.033869", \
            "0.03404, 0.034225, 0.033761", \
            "0.03343, 0.033614, 0.033486");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.03619, 0.036419, 0.036546", \
            "0.035936, 0.036166, 0.036284", \
            "0.035403, 0.035636, 0.035707");
        }
      }
    }
  }
  cell (tall_tdc_vn) {
    area : 193.54;
    cell_leakage_power : 2.7017;
    leakage_power () {
      when : "!INS&!INF&!Q";
      value : 2.5188;
    }
    leakage_power () {
      when : "!INS&!INF&Q";
      value : 2.5188;
    }
    leakage_power () {
      when : "!INS&INF&!Q";
      value : 3.0552;
    }
    leakage_power () {
      when : "INS&!INF&!Q";
      value : 2.5131;
    }
    leakage_power () {
      when : "INS&!INF&Q";
      value : 2.5131;
    }
    leakage_power () {
      when : "INS&INF&Q";
      value : 3.091;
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
      capacitance : 0.0054975;
      rise_capacitance : 0.0054968;
      fall_capacitance : 0.0054982;
      timing () {
        related_pin : "INF";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.10617"); }
        fall_constraint (scalar) { values ("-0.079012"); }
      }
      timing () {
        related_pin : "INF";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.40988"); }
        fall_constraint (scalar) { values ("0.48889"); }
      }
    }
    pin (INF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0054401;
      rise_capacitance : 0.00544;
      fall_capacitance : 0.0054402;
      clock : true;
      internal_power () {
        fall_power (scalar) { values ("0.038184"); }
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
          values ("0.19791, 0.28563, 0.5684", \
            "0.23037, 0.31753, 0.60078", \
            "0.34825, 0.4343, 0.71836");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.078764, 0.18059, 0.5575", \
            "0.079171, 0.18071, 0.55754", \
            "0.084297, 0.18203, 0.55758");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.23127, 0.30052, 0.49156", \
            "0.26314, 0.33223, 0.5253", \
            "0.39425, 0.46281, 0.65883");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.072647, 0.13929, 0.36951", \
            "0.072994, 0.13953, 0.36927", \
            "0.075409, 0.14074, 0.36917");
        }
      }
      internal_power () {
        related_pin : "INS";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.024958, 0.025393, 0.024946", \
            "0.024643, 0.025042, 0.024717", \
            "0.024172, 0.024458, 0.024411");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.024353, 0.02476, 0.025209", \
            "0.024023, 0.024414, 0.025002", \
            "0.023666, 0.023964, 0.024593");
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
          values ("0.17611, 0.23496, 0.43643", \
            "0.21124, 0.26978, 0.47162", \
            "0.34284, 0.40111, 0.60329");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.072457, 0.14609, 0.42244", \
            "0.072804, 0.14625, 0.42243", \
            "0.077805, 0.1477, 0.42248");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.1919, 0.24819, 0.42803", \
            "0.22581, 0.28204, 0.46237", \
            "0.35476, 0.41125, 0.59261");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.071749, 0.13325, 0.35721", \
            "0.072186, 0.13344, 0.35723", \
            "0.077002, 0.13533, 0.35733");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.036664, 0.036956, 0.037041", \
            "0.036275, 0.036541, 0.036682", \
            "0.035703, 0.035915, 0.03615");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.035614, 0.035917, 0.036106", \
            "0.035243, 0.035539, 0.03578", \
            "0.034702, 0.034953, 0.035277");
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
          values ("0.81702, 0.89292, 1.1126", \
            "0.85205, 0.92799, 1.1476", \
            "0.98488, 1.0609, 1.2806");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15784, 0.23034, 0.50345", \
            "0.15814, 0.2305, 0.50348", \
            "0.15841, 0.23066, 0.50354");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("1.1443, 1.2398, 1.5663", \
            "1.1795, 1.2749, 1.6014", \
            "1.3116, 1.4071, 1.7336");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.1515, 0.25791, 0.66922", \
            "0.1516, 0.25802, 0.66926", \
            "0.15167, 0.25801, 0.66928");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.021635, 0.021608, 0.021584", \
            "0.021429, 0.021402, 0.021377", \
            "0.021135, 0.021108, 0.021084");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.024922, 0.025131, 0.025355", \
            "0.024715, 0.024923, 0.025148", \
            "0.024409, 0.024617, 0.024843");
        }
      }
    }
  }
  cell (tall_tiehi) {
    area : 15.12;
    cell_leakage_power : 0.003848;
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
    cell_leakage_power : 0.0024593;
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
