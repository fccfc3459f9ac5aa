library (ubatl_slow_1p08V_125C) {
  comment : "ubatl, written by char/char.tcl from ngspice runs on the extracted cells";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.08);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (driver_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
  }
  normalized_driver_waveform (driver_waveform) {
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0, 0.2, 0.5, 0.8, 1");
    values ("0, 0.00333333, 0.00833333, 0.0133333, 0.0166667", "0, 0.0133333, 0.0333333, 0.0533333, 0.0666667", "0, 0.05, 0.125, 0.2, 0.25", "0, 0.166667, 0.416667, 0.666667, 0.833333", "0, 0.5, 1.25, 2, 2.5");
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  
  cell (INV_X1) {
    area : 7.2576;
    cell_leakage_power : 337.246;
    leakage_power () {
      when : "!A";
      value : 170.898;
    }
    leakage_power () {
      when : "A";
      value : 503.595;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00405488;
      rise_capacitance : 0.00405464;
      fall_capacitance : 0.00405488;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0261728, 0.0391484, 0.0720635, 0.165181, 0.427519", \
            "0.0387107, 0.0515701, 0.0848654, 0.178469, 0.441081", \
            "0.0727924, 0.0954125, 0.134147, 0.227857, 0.490927", \
            "0.121657, 0.168269, 0.249852, 0.385843, 0.650626", \
            "0.184133, 0.265738, 0.417144, 0.682894, 1.09666" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0201911, 0.0375218, 0.0837393, 0.216623, 0.592176", \
            "0.0212644, 0.0375181, 0.0837396, 0.216624, 0.592176", \
            "0.0466489, 0.0595959, 0.0917571, 0.216623, 0.592175", \
            "0.102067, 0.129433, 0.175285, 0.263459, 0.593408", \
            "0.205364, 0.258194, 0.351175, 0.502575, 0.755433" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0212667, 0.0306682, 0.0546513, 0.122749, 0.314771", \
            "0.0343652, 0.0438286, 0.068147, 0.136541, 0.328708", \
            "0.0654318, 0.0851536, 0.118611, 0.187497, 0.379889", \
            "0.111005, 0.152464, 0.224139, 0.342279, 0.543723", \
            "0.167198, 0.242395, 0.379027, 0.613759, 0.973871" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0138435, 0.0257179, 0.0573796, 0.148419, 0.405713", \
            "0.015844, 0.0259568, 0.0573816, 0.148418, 0.405713", \
            "0.039773, 0.0496393, 0.0694602, 0.148806, 0.405713", \
            "0.0929924, 0.1149, 0.150547, 0.210685, 0.413833", \
            "0.196882, 0.242254, 0.318029, 0.436435, 0.616687" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00418995, 0.00431616, 0.00440548, 0.00445108, 0.00446648", \
            "0.00396519, 0.00409061, 0.00425208, 0.00437898, 0.00443948", \
            "0.00392504, 0.0039573, 0.00404894, 0.00421214, 0.00435344", \
            "0.00435165, 0.00426012, 0.00417054, 0.00414674, 0.00423734", \
            "0.00612182, 0.00579826, 0.00536086, 0.00488106, 0.00452406" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000257639, -0.000154192, -8.91093e-05, -5.82392e-05, -4.62162e-05", \
            "-0.000494807, -0.000357209, -0.000210239, -0.000113165, -6.95889e-05", \
            "-0.000566209, -0.000519892, -0.000402985, -0.000240918, -0.000128545", \
            "-0.000118813, -0.00021141, -0.00029686, -0.000298607, -0.00020397", \
            "0.00172558, 0.00141662, 0.000972523, 0.000472731, 0.000115576" \
          );
        }
      }
    }
  }
  
  cell (TIE) {
    area : 7.2576;
    cell_leakage_power : 5.62066;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
