/* deliberate test input: and2.lib with the exponents of the area and the
   capacitance of A garbled */
library (exponent) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1e-02, 1e-01");
    index_2 ("1e-04, 1e-03");
  }
  cell (AND2_X1) {
    area : 4.4e-0x1;
    cell_leakage_power : 4e-07;
    pin (A) {
      direction : input;
      capacitance : 4.4e-0x5;
    }
    pin (B) {
      direction : input;
      capacitance : 4e-07;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      max_capacitance : 1e-03;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("2.5e-02, 4e-02", "3e-02, 5.5e-02");
        }
        cell_fall (delay_template) {
          values ("2e-02, 3.5e-02", "2.5e-02, 5e-02");
        }
        rise_transition (delay_template) {
          values ("1e-02, 3e-02", "2e-02, 4e-02");
        }
        fall_transition (delay_template) {
          values ("1e-02, 3e-02", "2e-02, 4e-02");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("2.5e-02, 4e-02", "3e-02, 5.5e-02");
        }
        cell_fall (delay_template) {
          values ("2e-02, 3.5e-02", "2.5e-02, 5e-02");
        }
        rise_transition (delay_template) {
          values ("1e-02, 3e-02", "2e-02, 4e-02");
        }
        fall_transition (delay_template) {
          values ("1e-02, 3e-02", "2e-02, 4e-02");
        }
      }
    }
  }
}
