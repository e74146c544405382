/* Spread deck case: the pins of alduo__buf_8 that the deck writer reads, at made-up values */
library (case_buf) {
  time_unit : "1ns";
  capacitive_load_unit (1.0, pf);
  default_max_transition : 1.5;
  cell (alduo__buf_8) {
    pin (A) {
      direction : input;
      capacitance : 0.006;
      max_transition : 1.2;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
    }
  }
}
