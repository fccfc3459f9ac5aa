/* side-state cases for tests/states.test */
library (states_cases) {
  lu_table_template (gate_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.002, 0.06");
  }
  lu_table_template (gate_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05");
    index_2 ("0.05");
  }
  /* A's hold fall named under two states, the greater second; B's under one */
  cell (TLSUM) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "B&C&K";
        fall_constraint (gate_constraint) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!B&!C&!K";
        fall_constraint (gate_constraint) {
          values ("0.2");
        }
      }
    }
    pin (B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!A&!C&!K";
        fall_constraint (gate_constraint) {
          values ("0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "A&C&K";
        fall_constraint (gate_constraint) {
          values ("0.1");
        }
      }
    }
    pin (C) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (gate_constraint) {
          values ("0.1, 0.2");
        }
      }
    }
    pin (K) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (gate_constraint) {
          values ("0.1x");
        }
      }
    }
    /* Q fall: the unconditional arc, then a faster arc at one point; QN rise: the faster first */
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.3, 0.4", "0.5, 0.6");
        }
        cell_fall (gate_delay) {
          values ("0.3, 0.4", "0.5, 0.6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "!A&!B&C&K";
        cell_fall (gate_delay) {
          values ("0.31, 0.39", "0.55, 0.65");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A&B&C&!K";
        cell_rise (gate_delay) {
          values ("0.2, 0.3", "0.4, 0.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.25, 0.35", "0.45, 0.55");
        }
      }
    }
  }
  /* a CLK to Q table of one CLK slew */
  cell (ONE) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          index_1 ("0.05");
          values ("0.3, 0.4");
        }
      }
    }
  }
}
