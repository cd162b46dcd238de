/*
 * A hand-made library for tests/python/test_check_liberty_ageing.py, in the form that jiwear writes: one
 * inverter on a 3 by 3 grid whose tables differ at every corner. The aged library adds a shift table to the fresh
 * one and carries sigma tables. Not characterised.
 */
library (case_fresh) {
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
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (case_inv) {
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
        timing_type : combinational;
        cell_rise (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02, 0.05, 0.15", \
            "0.04, 0.08, 0.19", \
            "0.09, 0.14, 0.26" \
          );
        }
        rise_transition (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.015, 0.06, 0.25", \
            "0.05, 0.09, 0.28", \
            "0.2, 0.23, 0.4" \
          );
        }
        cell_fall (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.018, 0.045, 0.135", \
            "0.036, 0.072, 0.171", \
            "0.081, 0.126, 0.234" \
          );
        }
        fall_transition (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.012, 0.05, 0.21", \
            "0.045, 0.08, 0.24", \
            "0.18, 0.2, 0.35" \
          );
        }
      }
    }
  }
}
