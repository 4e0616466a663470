/* ============================================================================
   garbled.lib    a table cut short
   ============================================================================ */
library (rise) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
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
        related_