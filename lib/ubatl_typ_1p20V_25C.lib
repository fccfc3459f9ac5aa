library (ubatl_typ_1p20V_25C) {
  comment : "ubatl, written by char/char.tcl from ngspice runs on the extracted cells";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.2);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 50.7574;
    leakage_power () {
      when : "!A";
      value : 44.4141;
    }
    leakage_power () {
      when : "A";
      value : 57.1007;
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
      capacitance : 0.0041898;
      rise_capacitance : 0.00418954;
      fall_capacitance : 0.0041898;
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
            "0.0176765, 0.0260412, 0.0471927, 0.106686, 0.274012", \
            "0.0295785, 0.0382917, 0.0594798, 0.119314, 0.286901", \
            "0.0518724, 0.070955, 0.104277, 0.16661, 0.334394", \
            "0.0825153, 0.117997, 0.183509, 0.298417, 0.486988", \
            "0.121272, 0.179739, 0.291479, 0.499905, 0.846428" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0128132, 0.0240122, 0.0539032, 0.13984, 0.382711", \
            "0.0171579, 0.0255841, 0.0539041, 0.139841, 0.382711", \
            "0.0394076, 0.0511638, 0.0722314, 0.142586, 0.382711", \
            "0.0813994, 0.105135, 0.14709, 0.218572, 0.402505", \
            "0.163973, 0.204996, 0.28146, 0.417478, 0.633185" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0143526, 0.0200728, 0.0345431, 0.0754301, 0.190598", \
            "0.0259144, 0.033175, 0.0477909, 0.0888931, 0.204188", \
            "0.0469372, 0.0632508, 0.091248, 0.138781, 0.254147", \
            "0.0758763, 0.107767, 0.164993, 0.262563, 0.414262", \
            "0.109548, 0.164354, 0.266623, 0.450682, 0.746188" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00824341, 0.0154304, 0.0345795, 0.0896484, 0.245286", \
            "0.013435, 0.01802, 0.0347306, 0.0896467, 0.245286", \
            "0.0332666, 0.041899, 0.0568567, 0.0960874, 0.245286", \
            "0.0745965, 0.0932719, 0.124696, 0.176194, 0.280059", \
            "0.15824, 0.193515, 0.255476, 0.358533, 0.51468" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00510211, 0.00529227, 0.00545667, 0.00555087, 0.00558987", \
            "0.00488467, 0.00499956, 0.00519936, 0.00540886, 0.00553186", \
            "0.00508699, 0.00505166, 0.00506226, 0.00518966, 0.00538386", \
            "0.00645628, 0.00619453, 0.00585933, 0.00553703, 0.00539883", \
            "0.0112361, 0.0105923, 0.00958136, 0.00828136, 0.00700576" \
          );
        }
        fall_power (energy_template) {
          values ( \
            "-0.000561838, -0.000392718, -0.000270604, -0.000208811, -0.000184135", \
            "-0.00083429, -0.000684913, -0.000478002, -0.000310966, -0.000227737", \
            "-0.000694161, -0.000711076, -0.000655856, -0.000489186, -0.000324573", \
            "0.000646458, 0.000375926, 4.4175e-05, -0.000227474, -0.000296958", \
            "0.00541981, 0.00475807, 0.00370012, 0.00235538, 0.00114153" \
          );
        }
      }
    }
  }
  
  cell (TIE) {
    area : 7.2576;
    cell_leakage_power : 26.9179;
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
