/* Test kit Liberty file: a header, then two cells */
library (committed_test) {
  /* Not a cell group: cell (fake) { area : 0; } */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  default_max_transition : 1.5;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (test_inv) {
    area : 3.75;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (test_buf) {
    area : 5;
  }
}
