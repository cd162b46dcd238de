/* Header edge cases: unquoted and odd-spaced values, uncommon units, a
   continued index list, and a cell whose attributes must never be read */
library(edge_header){
  delay_model:table_lookup;
  time_unit:10ps;
  voltage_unit : "1mV" ;
  capacitive_load_unit (1000,FF);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : "60";
  output_threshold_pct_rise :  45.5;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall :  70.00000000;
  slew_derate_from_library : 0.5;
  nom_voltage : 1200;
  nom_temperature : -40;
  nom_process : 1;
  default_max_transition : 150;
  operating_conditions (edge) {
    voltage : 1.2;
    temperature : -40;
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("1, 2.5, \
10");
    index_2 ("0, 1");
    values ("0, 1", \
            "0, 2.5", \
            "0, 10");
  }
  cell (edge_inv) {
    area : 1;
  }
  time_unit : "1fortnight";
  nom_voltage : garbled;
}
