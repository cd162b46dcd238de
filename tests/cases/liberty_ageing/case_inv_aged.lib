/*
 * A hand-made library for tests/python/test_check_liberty_ageing.py, in the form that jiwear writes: one
 * inverter on a 3 by 3 grid whose tables differ at every corner. The aged library adds a shift table to the fresh
 * one and carries sigma tables. Not characterised.
 */
library (case_aged) {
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
            "0.021, 0.053, 0.158", \
            "0.042, 0.085, 0.202", \
            "0.094, 0.149, 0.28" \
          );
        }
        rise_transition (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.016, 0.062, 0.256", \
            "0.052, 0.094, 0.289", \
            "0.203, 0.237, 0.415" \
          );
        }
        cell_fall (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.02, 0.049, 0.141", \
            "0.039, 0.078, 0.181", \
            "0.086, 0.134, 0.25" \
          );
        }
        fall_transition (grid) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.013, 0.052, 0.215", \
            "0.047, 0.083, 0.248", \
            "0.183, 0.206, 0.362" \
          );
        }
        ocv_sigma_cell_rise (grid) {
          sigma_type : early_and_late;
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0003, 0.0006, 0.0015", \
            "0.0005, 0.0009, 0.0022", \
            "0.0008, 0.0014, 0.003" \
          );
        }
        ocv_sigma_rise_transition (grid) {
          sigma_type : early_and_late;
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0002, 0.0005, 0.0013", \
            "0.0004, 0.0008, 0.002", \
            "0.0006, 0.0012, 0.0028" \
          );
        }
        ocv_sigma_cell_fall (grid) {
          sigma_type : early_and_late;
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0002, 0.0005, 0.0012", \
            "0.0004, 0.0008, 0.0019", \
            "0.0007, 0.0012, 0.0026" \
          );
        }
        ocv_sigma_fall_transition (grid) {
          sigma_type : early_and_late;
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0002, 0.0004, 0.0011", \
            "0.0003, 0.0007, 0.0017", \
            "0.0005, 0.001, 0.0024" \
          );
        }
      }
    }
  }
}
