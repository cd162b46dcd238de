/*
 * A test input for tests/python/test_smoke_map.py, written by hand and not characterised. Its delays are round
 * numbers in 1 by 1 tables. The buffer must stay, because the ABC mapper that Yosys runs crashes on a
 * library without one.
 */
library (smoke_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (point) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1");
    index_2 ("0.01");
  }
  cell (smoke_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (point) { values ("0.02"); }
        rise_transition (point) { values ("0.05"); }
        cell_fall (point) { values ("0.02"); }
        fall_transition (point) { values ("0.05"); }
      }
    }
  }
  cell (smoke_buf) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (point) { values ("0.04"); }
        rise_transition (point) { values ("0.05"); }
        cell_fall (point) { values ("0.04"); }
        fall_transition (point) { values ("0.05"); }
      }
    }
  }
  cell (smoke_nand2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (point) { values ("0.03"); }
        rise_transition (point) { values ("0.06"); }
        cell_fall (point) { values ("0.03"); }
        fall_transition (point) { values ("0.06"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (point) { values ("0.03"); }
        rise_transition (point) { values ("0.06"); }
        cell_fall (point) { values ("0.03"); }
        fall_transition (point) { values ("0.06"); }
      }
    }
  }
  cell (smoke_nor2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (point) { values ("0.04"); }
        rise_transition (point) { values ("0.07"); }
        cell_fall (point) { values ("0.04"); }
        fall_transition (point) { values ("0.07"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (point) { values ("0.04"); }
        rise_transition (point) { values ("0.07"); }
        cell_fall (point) { values ("0.04"); }
        fall_transition (point) { values ("0.07"); }
      }
    }
  }
}
