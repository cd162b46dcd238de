/*
 * A hand-written test input for tests/python/test_check_non_unate.py, not a characterised library. It holds one
 * inverting mux in the form that jiwear liberty writes: the non-unate S to Y arc as two conditional timing groups
 * of opposite sense, and unate A0 to Y and A1 to Y groups. Every table is 2 by 2 and differs at each corner.
 * Units are ns and pF, as in the kit's own Liberty header.
 */
library (nokit_mux_case) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  lu_table_template (grid_nokit_mux) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.002, 0.02");
  }
  cell (nokit_mux) {
    area : 8.7584;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00231;
      fall_capacitance : 0.00224;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00236;
      rise_capacitance : 0.00236;
      fall_capacitance : 0.00229;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      capacitance : 0.00412;
      rise_capacitance : 0.00405;
      fall_capacitance : 0.00412;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.024, 0.066", \
            "0.039, 0.088" \
          );
        }
        rise_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.02, 0.108", \
            "0.036, 0.121" \
          );
        }
        cell_fall (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.021, 0.052", \
            "0.034, 0.071" \
          );
        }
        fall_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.016, 0.08", \
            "0.03, 0.093" \
          );
        }
        ocv_sigma_cell_rise (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00025, 0.00068", \
            "0.0004, 0.0009" \
          );
        }
        ocv_sigma_rise_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.0002, 0.0011", \
            "0.00037, 0.00123" \
          );
        }
        ocv_sigma_cell_fall (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00022, 0.00053", \
            "0.00035, 0.00073" \
          );
        }
        ocv_sigma_fall_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00016, 0.00082", \
            "0.00031, 0.00095" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.025, 0.068", \
            "0.041, 0.091" \
          );
        }
        rise_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.022, 0.111", \
            "0.037, 0.125" \
          );
        }
        cell_fall (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.022, 0.054", \
            "0.036, 0.074" \
          );
        }
        fall_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.018, 0.082", \
            "0.031, 0.096" \
          );
        }
        ocv_sigma_cell_rise (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00026, 0.0007", \
            "0.00042, 0.00093" \
          );
        }
        ocv_sigma_rise_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00022, 0.00113", \
            "0.00038, 0.00127" \
          );
        }
        ocv_sigma_cell_fall (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00023, 0.00055", \
            "0.00037, 0.00076" \
          );
        }
        ocv_sigma_fall_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00018, 0.00084", \
            "0.00032, 0.00098" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_type : combinational;
        cell_rise (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.031, 0.072", \
            "0.047, 0.095" \
          );
        }
        rise_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.021, 0.11", \
            "0.038, 0.124" \
          );
        }
        cell_fall (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.026, 0.058", \
            "0.041, 0.079" \
          );
        }
        fall_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.017, 0.083", \
            "0.032, 0.097" \
          );
        }
        ocv_sigma_cell_rise (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00031, 0.00074", \
            "0.00049, 0.00098" \
          );
        }
        ocv_sigma_rise_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00021, 0.00112", \
            "0.00039, 0.00127" \
          );
        }
        ocv_sigma_cell_fall (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00026, 0.00059", \
            "0.00042, 0.00081" \
          );
        }
        ocv_sigma_fall_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00017, 0.00085", \
            "0.00033, 0.00099" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_type : combinational;
        cell_rise (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.035, 0.081", \
            "0.052, 0.103" \
          );
        }
        rise_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.023, 0.116", \
            "0.04, 0.131" \
          );
        }
        cell_fall (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.029, 0.063", \
            "0.045, 0.086" \
          );
        }
        fall_transition (grid_nokit_mux) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.019, 0.089", \
            "0.035, 0.104" \
          );
        }
        ocv_sigma_cell_rise (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00036, 0.00083", \
            "0.00054, 0.00106" \
          );
        }
        ocv_sigma_rise_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.00024, 0.00118", \
            "0.00041, 0.00134" \
          );
        }
        ocv_sigma_cell_fall (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.0003, 0.00065", \
            "0.00046, 0.00088" \
          );
        }
        ocv_sigma_fall_transition (grid_nokit_mux) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.0002, 0.00091", \
            "0.00036, 0.00107" \
          );
        }
      }
    }
  }
}
