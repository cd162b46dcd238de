// Kit Liberty header
#pragma once

#include <string>
#include <vector>

namespace jiwear {

struct LibertyHeader {
  std::string library_name;
  std::string time_unit;         // as written, e.g. "1ns"
  std::string voltage_unit;      // e.g. "1V"
  std::string capacitance_unit;  // e.g. "pf" with scale 1.0
  double time_unit_s;            // 1e-9 for "1ns"
  double voltage_unit_v;
  double capacitance_unit_f;     // 1e-12 for capacitive_load_unit(1, pf)
  double input_threshold_pct_rise;
  double input_threshold_pct_fall;
  double output_threshold_pct_rise;
  double output_threshold_pct_fall;
  double slew_lower_threshold_pct_rise;
  double slew_lower_threshold_pct_fall;
  double slew_upper_threshold_pct_rise;
  double slew_upper_threshold_pct_fall;
  double slew_derate_from_library;
  double nom_voltage;
  double nom_temperature;
  double nom_process;
  double default_max_transition;           // in time_unit
  std::vector<double> driver_waveform_slews;  // index_1 of normalized_driver_waveform, in time_unit; empty when absent
};

// Reads the library group up to its first cell. Fails on a missing attribute, a garbled number or an unknown unit.
LibertyHeader read_liberty_header(const std::string& path);
LibertyHeader parse_liberty_header(const std::string& text);

// Text of a Liberty file up to its first library-level cell group, the whole file when it has none. This is the
// part that read_liberty_header reads, so a cell edited further down leaves it unchanged.
std::string liberty_header_text(const std::string& path);

// Cell area from a LEF macro's SIZE, in um^2.
double lef_cell_area(const std::string& lef_path, const std::string& cell);

}  // namespace jiwear
