/* ============================================================================
   garbled.lib    Liberty cut off inside its first cell
   ============================================================================ */
library (arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inverter) {
    area : 1;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01