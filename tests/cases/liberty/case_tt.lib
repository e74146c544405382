library (case_tt) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, pf);
  nom_voltage : 1.8;
  default_max_transition : 0.5;
  lu_table_template (case_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (case_power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.01");
  }
  cell (case_dbuf) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      max_transition : 0.5;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.002;
      max_transition : 0.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.01;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.1, 0.2", \
            "0.15, 0.25" \
          );
        }
        cell_fall (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.12, 0.22", \
            "0.17, 0.27" \
          );
        }
        rise_transition (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.05, 0.15", \
            "0.08, 0.18" \
          );
        }
        fall_transition (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.04, 0.14", \
            "0.07, 0.17" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (case_power_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.012, 0.011", \
            "0.012, 0.013" \
          );
        }
        fall_power (case_power_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.007, 0.0095", \
            "0.0105, 0.0115" \
          );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!A";
      max_capacitance : 0.01;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.11, 0.21", \
            "0.16, 0.26" \
          );
        }
        cell_fall (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.13, 0.23", \
            "0.18, 0.28" \
          );
        }
        rise_transition (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.05, 0.15", \
            "0.08, 0.18" \
          );
        }
        fall_transition (case_delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.04, 0.14", \
            "0.07, 0.17" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (case_power_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.011, 0.0095", \
            "0.0105, 0.0115" \
          );
        }
        fall_power (case_power_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ( \
            "0.008, 0.011", \
            "0.012, 0.013" \
          );
        }
      }
    }
  }
}
