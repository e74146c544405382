library (routed_tt) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 0.5;
  lu_table_template (rc_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }

  /* rc_dbuf: delay 40 ps + 2 kohm x load, transition 20 ps + 4 kohm x load; rc_dbuf_2 drives 1 kohm */
  cell (rc_dbuf) {
    area : 10.0;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (A) { direction : input; capacitance : 0.005; max_transition : 0.5; }
    pin (A_N) { direction : input; capacitance : 0.005; max_transition : 0.5; }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      min_capacitance : 0.008;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        cell_fall (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        rise_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
        fall_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        cell_fall (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        rise_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
        fall_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      min_capacitance : 0.008;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        cell_fall (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        rise_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
        fall_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        cell_fall (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        rise_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
        fall_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
      }
    }
  }

  cell (rc_dbuf_2) {
    area : 14.0;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (A) { direction : input; capacitance : 0.005; max_transition : 0.5; }
    pin (A_N) { direction : input; capacitance : 0.005; max_transition : 0.5; }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      min_capacitance : 0.008;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        cell_fall (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        rise_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
        fall_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        cell_fall (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        rise_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
        fall_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      min_capacitance : 0.008;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        cell_fall (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        rise_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
        fall_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        cell_fall (rc_2x2) { values ("0.041, 0.14", "0.041, 0.14"); }
        rise_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
        fall_transition (rc_2x2) { values ("0.022, 0.22", "0.022, 0.22"); }
      }
    }
  }

  cell (rc_buf) {
    area : 5.0;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pin (A) { direction : input; capacitance : 0.005; max_transition : 0.5; }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        cell_fall (rc_2x2) { values ("0.042, 0.24", "0.042, 0.24"); }
        rise_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
        fall_transition (rc_2x2) { values ("0.024, 0.42", "0.024, 0.42"); }
      }
    }
  }

  cell (rc_tap) {
    area : 1.0;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
  }
}
