/* ============================================================================
   rise.lib    hand-written tables for the output rise check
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
  cell (past) {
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
          values ("0.1, 0.2", "0.2, 0.5");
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
          values ("0.1, 0.251", "0.2, 0.5");
        }
      }
    }
  }
  cell (worst_first) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y_N) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.1, 0.3", "0.2, 0.5");
        }
      }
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
          values ("0.1, 0.26", "0.2, 0.5");
        }
      }
    }
  }
  cell (worst_last) {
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
          values ("0.1, 0.26", "0.2, 0.5");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          index_1 ("0.02, 0.2");
          index_2 ("0.01, 0.04");
          values ("0.1, 0.3", "0.2, 0.5");
        }
      }
    }
  }
  cell (untimed) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
}
