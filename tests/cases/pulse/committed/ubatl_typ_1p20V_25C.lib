/* committed widths for tests/pulse.test: TLDFF a table, TLMAJ3 one value */
library (ubatl_typ_1p20V_25C) {
  lu_table_template (gate_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.15, 0.4");
    index_2 ("0.002, 0.006, 0.02, 0.06");
  }
  lu_table_template (gate_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.15, 0.4");
  }
  cell (TLMAJ3) {
    pin (CLK) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.3");
        }
        fall_constraint (scalar) {
          values ("0.2");
        }
      }
    }
  }
  cell (TLDFF) {
    pin (CLK) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.3, 0.31, 0.35, 0.5");
        }
        fall_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.2, 0.2, 0.3, 0.6");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.2, 0.22, 0.24, 0.26", "0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29");
        }
        cell_fall (gate_delay) {
          values ("0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A";
        cell_rise (gate_delay) {
          values ("0.15, 0.17, 0.19, 0.21", "0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3");
        }
        cell_fall (gate_delay) {
          values ("0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3", "0.25, 0.27, 0.29, 0.31");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A";
        cell_rise (gate_delay) {
          values ("0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24", "0.19, 0.21, 0.23, 0.25");
        }
      }
    }
  }
  cell (TEMPLATE) {
    pin (CLK) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (gate_pulse) {
          values ("0.3, 0.31, 0.35, 0.5");
        }
        fall_constraint (gate_pulse) {
          values ("0.2, 0.2, 0.3, 0.6");
        }
      }
    }
  }
  cell (SHORT) {
    pin (CLK) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.3, 0.31, 0.35");
        }
        fall_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.2, 0.2, 0.3, 0.6");
        }
      }
    }
  }
  cell (NONE) {
    pin (CLK) {
      direction : input;
      max_transition : 0.4;
    }
  }
  cell (GARBLED) {
    pin (CLK) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.3, 0.31, 0.35, 0.5");
        }
        fall_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.2x, 0.2, 0.3, 0.6");
        }
      }
    }
  }
  cell (LIMITED) {
    pin (CLK) {
      direction : input;
      max_transition : 0.15;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.3, 0.31, 0.35, 0.5");
        }
        fall_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.2, 0.2, 0.3, 0.6");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.2, 0.22, 0.24, 0.26", "0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29");
        }
        cell_fall (gate_delay) {
          values ("0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A";
        cell_rise (gate_delay) {
          values ("0.15, 0.17, 0.19, 0.21", "0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.14, 0.16, 0.18, 0.2", "0.15, 0.17, 0.19, 0.21", "0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23");
        }
        cell_fall (gate_delay) {
          values ("0.15, 0.17, 0.19, 0.21", "0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A";
        cell_rise (gate_delay) {
          values ("0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24", "0.19, 0.21, 0.23, 0.25");
        }
      }
    }
  }
  cell (NARROW) {
    pin (CLK) {
      direction : input;
      max_transition : 0.01;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.3, 0.31, 0.35, 0.5");
        }
        fall_constraint (gate_pulse) {
          index_1 ("0.02, 0.05, 0.15, 0.4");
          values ("0.2, 0.2, 0.3, 0.6");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.2, 0.22, 0.24, 0.26", "0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29");
        }
        cell_fall (gate_delay) {
          values ("0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A";
        cell_rise (gate_delay) {
          values ("0.15, 0.17, 0.19, 0.21", "0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (gate_delay) {
          values ("0.21, 0.23, 0.25, 0.27", "0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3");
        }
        cell_fall (gate_delay) {
          values ("0.22, 0.24, 0.26, 0.28", "0.23, 0.25, 0.27, 0.29", "0.24, 0.26, 0.28, 0.3", "0.25, 0.27, 0.29, 0.31");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "A";
        cell_rise (gate_delay) {
          values ("0.16, 0.18, 0.2, 0.22", "0.17, 0.19, 0.21, 0.23", "0.18, 0.2, 0.22, 0.24", "0.19, 0.21, 0.23, 0.25");
        }
      }
    }
  }
}
