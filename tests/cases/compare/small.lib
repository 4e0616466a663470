/* small.lib    hand-written tables for the comparison tests */

library (small) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (tc_grid) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("10, 30");
          index_2 ("5, 15");
          values ( \
            "100, 300", \
            "200, 600" \
          );
        }
      }
    }
  }
  cell (tc_larger_first) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_template) {
          index_1 ("10, 30");
          index_2 ("5, 15");
          values ("400, 400", "400, 400");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("10, 30");
          index_2 ("5, 15");
          values ("200, 200", "200, 200");
        }
      }
    }
  }
  cell (tc_larger_second) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("10, 30");
          index_2 ("5, 15");
          values ("200, 200", "200, 200");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_template) {
          index_1 ("10, 30");
          index_2 ("5, 15");
          values ("400, 400", "400, 400");
        }
      }
    }
  }
  cell (tc_no_arc) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "B";
        cell_rise (delay_template) {
          index_1 ("10, 30");
          index_2 ("5, 15");
          values ("200, 200", "200, 200");
        }
      }
    }
  }
}
