/* test case: constraint tables of a threshold gate */
library (case) {
  lu_table_template (gate_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05");
    index_2 ("0.05");
  }
  cell (TLMAJ3) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.25");
        }
        fall_constraint (scalar) {
          values ("0.3");
        }
      }
    }
    pin (B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!A&C";
        rise_constraint (gate_constraint) {
          values ("0.0531");
        }
        fall_constraint (gate_constraint) {
          values ("0.02");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!A&C";
        rise_constraint (gate_constraint) {
          values ("0.1");
        }
        fall_constraint (gate_constraint) {
          values ("0.1406");
        }
      }
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (gate_constraint) {
          values ("0.01, 0.02");
        }
      }
    }
  }
  cell (TLSUM) {
    pin (CLK) {
      direction : input;
    }
  }
}
