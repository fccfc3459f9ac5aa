/* three by three tables with a distinct middle entry */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    area 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.15, 0.06", \
            "0.07, 0.08, 0.09" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.11, 0.12, 0.13", \
            "0.14, 0.25, 0.16", \
            "0.17, 0.18, 0.19" \
          );
        }
      }
    }
  }
}
