/* silink_tall_slow_1p08V_125C: characterized with ngspice on the IHP SG13G2 models (ss), 1.08 V, 125 C.
   Delay 50 % in to 50 % out; transition 20 %-80 %; ramps are PWL rail to rail over slew / 0.6.
   internal_power: supply energy of the transition window minus static power and minus
   C_load * VDD^2 on output rise. setup/hold: scalar at 0.1 ns clock and data
   transition, output right within 20% of VDD. */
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
    cell_leakage_power : 20.425;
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
        fall_power (scalar) { values ("0.026468"); }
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
        rise_constraint (scalar) { values ("-0.16296"); }
        fall_constraint (scalar) { values ("-0.022222"); }
      }
      timing () {
        related_pin : "A";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.42222"); }
        fall_constraint (scalar) { values ("0.27407"); }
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
          values ("0.51163, 0.58465, 0.80326", \
            "0.54827, 0.62212, 0.84171", \
            "0.65987, 0.73481, 0.95575");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15797, 0.22936, 0.49452", \
            "0.16122, 0.23202, 0.4958", \
            "0.16557, 0.23596, 0.49762");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("1.0537, 1.154, 1.4852", \
            "1.0924, 1.1927, 1.5239", \
            "1.1929, 1.2932, 1.6245");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.17602, 0.27788, 0.682", \
            "0.17636, 0.27803, 0.68204", \
            "0.17654, 0.27814, 0.68207");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0084541, 0.008433, 0.0083138", \
            "0.0080567, 0.0080331, 0.0079165", \
            "0.0078, 0.0077665, 0.0076468");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.011683, 0.011897, 0.012121", \
            "0.011155, 0.011368, 0.011601", \
            "0.01065, 0.010863, 0.011131");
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
          values ("0.69791, 0.7742, 0.99762", \
            "0.73518, 0.8123, 1.0366", \
            "0.83457, 0.91232, 1.1375");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.20817, 0.27452, 0.53021", \
            "0.21213, 0.27752, 0.53146", \
            "0.21604, 0.28077, 0.53279");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.88178, 0.97755, 1.3052", \
            "0.91987, 1.0157, 1.3433", \
            "1.0334, 1.1292, 1.4571");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.19969, 0.30437, 0.71281", \
            "0.20004, 0.30456, 0.71277", \
            "0.20015, 0.30468, 0.7128");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.011888, 0.011897, 0.01186", \
            "0.011358, 0.011368, 0.01134", \
            "0.010861, 0.010863, 0.01084");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.0082326, 0.0084332, 0.0088399", \
            "0.0078332, 0.0080333, 0.0084537", \
            "0.0075671, 0.0077665, 0.0082387");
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
          values ("0.0048947, 0.0052179, 0.005393", \
            "0.0045348, 0.0047943, 0.0050188", \
            "0.0042851, 0.0044541, 0.0047088");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.010147, 0.010484, 0.010644", \
            "0.0098054, 0.010097, 0.010307", \
            "0.0095699, 0.0097687, 0.010052");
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
    cell_leakage_power : 29.934;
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
        rise_constraint (scalar) { values ("0.21975"); }
        fall_constraint (scalar) { values ("0.088889"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.20247"); }
        fall_constraint (scalar) { values ("-0.061728"); }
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
        fall_power (scalar) { values ("0.021965"); }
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
          values ("0.60666, 0.66902, 0.86793", \
            "0.64105, 0.70345, 0.90232", \
            "0.78044, 0.84284, 1.0417");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.066641, 0.13008, 0.39989", \
            "0.067236, 0.13037, 0.3999", \
            "0.067313, 0.13037, 0.39991");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.79426, 0.85297, 1.0283", \
            "0.83067, 0.8894, 1.0647", \
            "0.96751, 1.0262, 1.2015");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.060562, 0.11497, 0.3333", \
            "0.060976, 0.11515, 0.33336", \
            "0.061064, 0.11521, 0.33335");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.012846, 0.013029, 0.00305", \
            "0.010634, 0.010817, 0.0019", \
            "0.0027459, 0.0029294, -0.0028853");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.012756, 0.012988, 0.012211", \
            "0.010414, 0.010646, 0.0099993", \
            "0.0016213, 0.0018543, 0.0016408");
        }
      }
    }
  }
  cell (tall_div2) {
    area : 105.84;
    cell_leakage_power : 39.104;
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
        fall_power (scalar) { values ("0.023452"); }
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
          values ("0.70638, 0.77716, 0.9803", \
            "0.74227, 0.81314, 1.0163", \
            "0.88151, 0.95239, 1.1555");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.078341, 0.13987, 0.40189", \
            "0.078772, 0.14017, 0.40194", \
            "0.078729, 0.14022, 0.40194");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.87077, 0.93979, 1.1239", \
            "0.90639, 0.97545, 1.1596", \
            "1.0436, 1.1127, 1.2969");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.074418, 0.12916, 0.33984", \
            "0.07492, 0.12933, 0.33989", \
            "0.074879, 0.12941, 0.33988");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.040966, 0.041125, 0.022452", \
            "0.040717, 0.040877, 0.023742", \
            "0.040089, 0.040251, 0.028562");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.039242, 0.039416, 0.037855", \
            "0.039098, 0.039281, 0.037844", \
            "0.038821, 0.039017, 0.038206");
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
          values ("0.0060494, 0.0062865, 0.0064004", \
            "0.0057115, 0.0059451, 0.0062355", \
            "0.0058077, 0.0058111, 0.0059739");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("-0.00079928, -0.00057238, -0.00046608", \
            "-0.0011916, -0.00091208, -0.00061601", \
            "-0.0011218, -0.0010977, -0.00088073");
        }
      }
    }
  }
  cell (tall_tdc_dl) {
    area : 120.96;
    cell_leakage_power : 31.31;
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
        rise_constraint (scalar) { values ("0.50617"); }
        fall_constraint (scalar) { values ("0.35802"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.43704"); }
        fall_constraint (scalar) { values ("-0.32593"); }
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
        fall_power (scalar) { values ("0.022202"); }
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
            "0.19106, 0.24502, 0.44151", \
            "0.3072, 0.36135, 0.55798");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.096933, 0.1712, 0.45133", \
            "0.09699, 0.17131, 0.45136", \
            "0.10165, 0.17314, 0.45138");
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
          values ("0.083885, 0.14393, 0.37212", \
            "0.084176, 0.14408, 0.37216", \
            "0.090836, 0.14752, 0.37245");
        }
      }
      internal_power () {
        related_pin : "IN";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.023313, 0.023318, 0.021316", \
            "0.022873, 0.022898, 0.021189", \
            "0.02257, 0.022607, 0.021695");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.028073, 0.028039, 0.025449", \
            "0.027708, 0.027721, 0.025775", \
            "0.02746, 0.027526, 0.026616");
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
          values ("0.76361, 0.8257, 1.0244", \
            "0.67891, 0.74131, 0.94017", \
            "0.7819, 0.84426, 1.0431");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.066542, 0.13009, 0.39999", \
            "0.067914, 0.1307, 0.4001", \
            "0.067284, 0.13049, 0.40004");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.81116, 0.86984, 1.0452", \
            "0.84037, 0.89906, 1.0743", \
            "0.97601, 1.0347, 1.21");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.060707, 0.11511, 0.33343", \
            "0.061048, 0.11527, 0.33346", \
            "0.061284, 0.1153, 0.33346");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.016014, 0.016179, -0.0071699", \
            "0.013024, 0.013198, 0.0020361", \
            "0.0031824, 0.0033663, -0.0025079");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.028663, 0.028895, 0.027994", \
            "0.026503, 0.026737, 0.026023", \
            "0.019737, 0.019972, 0.019723");
        }
      }
    }
  }
  cell (tall_tdc_vn) {
    area : 193.54;
    cell_leakage_power : 21.74;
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
        rise_constraint (scalar) { values ("-0.20988"); }
        fall_constraint (scalar) { values ("-0.2"); }
      }
      timing () {
        related_pin : "INF";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.33333"); }
        fall_constraint (scalar) { values ("0.42222"); }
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
        fall_power (scalar) { values ("0.03808"); }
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
          values ("0.19791, 0.28564, 0.5684", \
            "0.23037, 0.31753, 0.60078", \
            "0.34825, 0.4343, 0.71836");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.078765, 0.18059, 0.5575", \
            "0.079173, 0.18071, 0.55754", \
            "0.084298, 0.18203, 0.55758");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.23128, 0.30053, 0.49155", \
            "0.26314, 0.33223, 0.5253", \
            "0.39426, 0.46281, 0.65883");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.072649, 0.1393, 0.3695", \
            "0.072997, 0.13953, 0.36927", \
            "0.075411, 0.14074, 0.36917");
        }
      }
      internal_power () {
        related_pin : "INS";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.023838, 0.024221, 0.01948", \
            "0.022935, 0.023252, 0.018907", \
            "0.015594, 0.015493, 0.012483");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.026449, 0.026683, 0.02275", \
            "0.023823, 0.023983, 0.020279", \
            "0.0060441, 0.0055382, 0.0025459");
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
          values ("0.17611, 0.23497, 0.43639", \
            "0.21124, 0.26977, 0.47157", \
            "0.34284, 0.40112, 0.60325");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.072459, 0.14611, 0.42242", \
            "0.072806, 0.14627, 0.42241", \
            "0.077807, 0.14772, 0.42246");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.1919, 0.24819, 0.42802", \
            "0.22581, 0.28204, 0.46236", \
            "0.35476, 0.41125, 0.59261");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.071749, 0.13325, 0.35721", \
            "0.072187, 0.13344, 0.35723", \
            "0.077002, 0.13533, 0.35733");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.021335, 0.021488, 0.021105", \
            "0.021436, 0.021569, 0.021249", \
            "0.022044, 0.022132, 0.021984");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.034272, 0.034641, 0.034024", \
            "0.034166, 0.034516, 0.033993", \
            "0.034314, 0.034592, 0.034362");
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
          values ("0.81445, 0.8903, 1.1099", \
            "0.85, 0.92587, 1.1455", \
            "0.9834, 1.0593, 1.279");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15764, 0.23018, 0.50339", \
            "0.15791, 0.23046, 0.50342", \
            "0.15825, 0.23047, 0.5035");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("1.1431, 1.2386, 1.5651", \
            "1.1789, 1.2744, 1.6009", \
            "1.3113, 1.4068, 1.7333");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.15148, 0.2579, 0.66922", \
            "0.15158, 0.25801, 0.66926", \
            "0.15166, 0.25802, 0.66927");
        }
      }
      internal_power () {
        related_pin : "INF";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("-0.028875, -0.028922, -0.028981", \
            "-0.031294, -0.031342, -0.031403", \
            "-0.039929, -0.03998, -0.040045");
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.002, 0.01, 0.04");
          values ("-0.0049754, -0.0047556, -0.004613", \
            "-0.0064988, -0.0062787, -0.0061275", \
            "-0.011749, -0.011527, -0.01135");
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
