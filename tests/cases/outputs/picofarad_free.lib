/* ============================================================================
   picofarad_free.lib    rise tables in femtofarads
   ============================================================================ */
library (rise) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  cell (inside) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.1, 0.249", "0.2, 0.5");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.1, 0.2", "0.2, 0.5");
        }
      }
    }
  }
}
