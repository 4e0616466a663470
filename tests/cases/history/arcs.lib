/* ============================================================================
   arcs.lib    Liberty tables for the history bench tests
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
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "EVAL";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "EVAL";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
    }
  }
  cell (doubled) {
    area : 1;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "EVAL";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "EVAL";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "DISCHARGE";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.10, 0.12, 0.18", \
                  "0.11, 0.13, 0.19", \
                  "0.14, 0.16, 0.22");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.01, 0.04");
          values ("0.05, 0.06, 0.12", \
                  "0.05, 0.07, 0.13", \
                  "0.06, 0.08, 0.14");
        }
      }
    }
  }
}
