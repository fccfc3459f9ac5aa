library (benchci_case) {
  cell (TLMAJ3) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.28");
        }
        fall_constraint (scalar) {
          values ("0.2");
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
