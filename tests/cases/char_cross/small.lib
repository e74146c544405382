/* Small library for the char_cross tests. Every table value is distinct, so a swapped index is seen, and cell_fall holds 3 x 2 values for 2 x 3 indices */
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0, pf);
  cell (cell_x) {
    pin (A) {
      direction : input;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.002, 0.02");
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
        cell_fall (t2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.002, 0.02");
          values ("0.11, 0.12", \
                  "0.21, 0.22", \
                  "0.31, 0.32");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (t2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.002, 0.02");
          values ("0.41, 0.42, 0.43", \
                  "0.51, 0.52, 0.53");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.002, 0.02");
          values ("1.1, 1.2, 1.3", \
                  "2.1, 2.2, 2.3");
        }
      }
    }
  }
}
