/*
 * A test input for tests/python/test_smoke_map.py, written by hand and not characterised. It holds one cell
 * class, an inverter, which ABC refuses to map onto.
 */
library (smoke_inv_only) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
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
}
