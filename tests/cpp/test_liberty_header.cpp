// Liberty header reader tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/liberty_header.hpp"

namespace {

using jiwear::LibertyHeader;

std::string source_path(const std::string& relative) { return std::string(JIWEAR_SOURCE_DIR) + "/" + relative; }

std::string kit_path(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set, so the kit Liberty files cannot be found");
  return std::string(root) + "/" + relative;
}

std::string slurp(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

const std::string edge_path = source_path("tests/cases/liberty/edge_header.lib");

// Replace the one occurrence of from
std::string mutate(const std::string& text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos || text.find(from, at + 1) != std::string::npos) {
    throw std::runtime_error("mutation target must occur exactly once: " + from);
  }
  return text.substr(0, at) + to + text.substr(at + from.size());
}

std::string failure(const std::string& text) {
  try {
    jiwear::parse_liberty_header(text);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "header was read without an error";
  return "";
}

void expect_kit_values(const LibertyHeader& header) {
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(header.time_unit_s, 1e-9);
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_DOUBLE_EQ(header.voltage_unit_v, 1.0);
  EXPECT_EQ(header.capacitance_unit, "pf");
  EXPECT_DOUBLE_EQ(header.capacitance_unit_f, 1e-12);
  EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(header.input_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(header.output_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 20.0);
  EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 80.0);
  EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1.0);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25.0);
  EXPECT_DOUBLE_EQ(header.nom_process, 1.0);
}

void expect_sky130(const LibertyHeader& header) {
  expect_kit_values(header);
  EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);
  std::vector<double> slews = {0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5};
  ASSERT_EQ(header.driver_waveform_slews.size(), slews.size());
  for (std::size_t i = 0; i < slews.size(); ++i) EXPECT_DOUBLE_EQ(header.driver_waveform_slews[i], slews[i]);
}

void expect_sg13g2(const LibertyHeader& header) {
  expect_kit_values(header);
  EXPECT_EQ(header.library_name, "sg13g2_stdcell_typ_1p20V_25C");
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(header.default_max_transition, 2.5074);
  EXPECT_TRUE(header.driver_waveform_slews.empty());
}

TEST(LibertyHeader, Sky130Fixture) {
  expect_sky130(jiwear::read_liberty_header(source_path("tests/fixtures/liberty/sky130_fd_sc_hd__tt_025C_1v80.header.lib")));
}

TEST(LibertyHeader, Sky130KitFile) {
  expect_sky130(jiwear::read_liberty_header(
      kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")));
}

TEST(LibertyHeader, Sg13g2Fixture) {
  expect_sg13g2(jiwear::read_liberty_header(source_path("tests/fixtures/liberty/sg13g2_stdcell_typ_1p20V_25C.header.lib")));
}

TEST(LibertyHeader, Sg13g2KitFile) {
  expect_sg13g2(jiwear::read_liberty_header(
      kit_path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")));
}

TEST(LibertyHeader, OddSpellingsAndUnits) {
  LibertyHeader header = jiwear::read_liberty_header(edge_path);
  EXPECT_EQ(header.library_name, "edge_header");
  EXPECT_EQ(header.time_unit, "10ps");
  EXPECT_DOUBLE_EQ(header.time_unit_s, 1e-11);
  EXPECT_EQ(header.voltage_unit, "1mV");
  EXPECT_DOUBLE_EQ(header.voltage_unit_v, 1e-3);
  EXPECT_EQ(header.capacitance_unit, "FF");
  EXPECT_DOUBLE_EQ(header.capacitance_unit_f, 1e-12);
  EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 40.0);
  EXPECT_DOUBLE_EQ(header.input_threshold_pct_fall, 60.0);
  EXPECT_DOUBLE_EQ(header.output_threshold_pct_rise, 45.5);
  EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 55.0);
  EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 10.0);
  EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 30.0);
  EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 90.0);
  EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 70.0);
  EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 0.5);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1200.0);
  EXPECT_DOUBLE_EQ(header.nom_temperature, -40.0);
  EXPECT_DOUBLE_EQ(header.default_max_transition, 150.0);
  EXPECT_EQ(header.driver_waveform_slews, (std::vector<double>{1.0, 2.5, 10.0}));
}

TEST(LibertyHeader, FileErrorsNameTheFile) {
  std::string text = mutate(slurp(edge_path), "nom_voltage : 1200;", "nom_voltage : 12O0;");
  std::string path = testing::TempDir() + "liberty_header_garbled.lib";
  std::ofstream(path) << text;
  try {
    jiwear::read_liberty_header(path);
    ADD_FAILURE() << "garbled file was read without an error";
  } catch (const std::runtime_error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find(path + ":17: attribute nom_voltage: garbled number '12O0'"), std::string::npos) << message;
  }
  EXPECT_THROW(jiwear::read_liberty_header(source_path("tests/cases/liberty/absent.lib")), std::runtime_error);
}

TEST(LibertyHeader, EveryRequiredAttributeMissingFails) {
  const std::vector<std::string> lines = {
      "  time_unit:10ps;\n",
      "  voltage_unit : \"1mV\" ;\n",
      "  capacitive_load_unit (1000,FF);\n",
      "  input_threshold_pct_rise : 40;\n",
      "  input_threshold_pct_fall : \"60\";\n",
      "  output_threshold_pct_rise :  45.5;\n",
      "  output_threshold_pct_fall : 55;\n",
      "  slew_lower_threshold_pct_rise : 10;\n",
      "  slew_lower_threshold_pct_fall : 30;\n",
      "  slew_upper_threshold_pct_rise : 90;\n",
      "  slew_upper_threshold_pct_fall :  70.00000000;\n",
      "  slew_derate_from_library : 0.5;\n",
      "  nom_voltage : 1200;\n",
      "  nom_temperature : -40;\n",
      "  nom_process : 1;\n",
      "  default_max_transition : 150;\n"};
  std::string text = slurp(edge_path);
  for (const std::string& line : lines) {
    std::string name = line.substr(2, line.find_first_of(" :(", 2) - 2);
    std::string message = failure(mutate(text, line, ""));
    std::cout << "  without " << name << ": " << message << "\n";
    EXPECT_NE(message.find("attribute " + name + " missing"), std::string::npos) << message;
  }
}

TEST(LibertyHeader, StopsAtTheFirstCell) {
  std::string text = mutate(slurp(edge_path), "  nom_process : 1;\n", "  cell (early) {\n    area : 1;\n  }\n  nom_process : 1;\n");
  std::string message = failure(text);
  EXPECT_NE(message.find("attribute nom_process missing"), std::string::npos) << message;
}

TEST(LibertyHeader, MissingDriverWaveformGivesNoSlews) {
  std::string text = slurp(edge_path);
  std::size_t begin = text.find("  normalized_driver_waveform");
  std::size_t end = text.find("  cell (edge_inv)");
  ASSERT_NE(begin, std::string::npos);
  ASSERT_NE(end, std::string::npos);
  LibertyHeader header = jiwear::parse_liberty_header(text.substr(0, begin) + text.substr(end));
  EXPECT_TRUE(header.driver_waveform_slews.empty());
}

struct Mutation {
  std::string name;
  std::string from;
  std::string to;
  std::string expected;  // part of the message, empty when the text must be read
};

void PrintTo(const Mutation& item, std::ostream* out) { *out << item.name; }

class LibertyHeaderMutation : public testing::TestWithParam<Mutation> {};

TEST_P(LibertyHeaderMutation, Reads) {
  const Mutation& mutation = GetParam();
  std::string text = mutate(slurp(edge_path), mutation.from, mutation.to);
  if (mutation.expected.empty()) {
    EXPECT_NO_THROW(jiwear::parse_liberty_header(text));
    return;
  }
  std::string message = failure(text);
  std::cout << "  " << mutation.name << ": " << message << "\n";
  EXPECT_NE(message.find("Liberty text:"), std::string::npos) << message;
  EXPECT_NE(message.find(mutation.expected), std::string::npos) << message;
}

INSTANTIATE_TEST_SUITE_P(
    Cases, LibertyHeaderMutation,
    testing::Values(
        Mutation{"garbled_number", "nom_voltage : 1200;", "nom_voltage : 12O0;", "attribute nom_voltage: garbled number '12O0'"},
        Mutation{"garbled_quoted_number", "\"60\"", "\"6 0\"", "attribute input_threshold_pct_fall: garbled number '6 0'"},
        Mutation{"garbled_load_scale", "(1000,FF)", "(1e3x,FF)", "attribute capacitive_load_unit: garbled number '1e3x'"},
        Mutation{"empty_number", "nom_temperature : -40;", "nom_temperature : \"\";", "attribute nom_temperature: garbled number ''"},
        Mutation{"unknown_time_unit", "time_unit:10ps;", "time_unit:\"1fortnight\";", "attribute time_unit: unknown unit '1fortnight'"},
        Mutation{"time_count_too_large", "time_unit:10ps;", "time_unit:1000ps;", "unknown unit '1000ps'"},
        Mutation{"time_count_largest", "time_unit:10ps;", "time_unit:100ps;", ""},
        Mutation{"unknown_voltage_unit", "\"1mV\"", "\"1kV\"", "attribute voltage_unit: unknown unit '1kV'"},
        Mutation{"unknown_load_unit", "(1000,FF)", "(1000,af)", "attribute capacitive_load_unit: unknown unit 'af'"},
        Mutation{"load_without_unit", "(1000,FF)", "(1000)", "attribute capacitive_load_unit: expected (value, unit)"},
        Mutation{"load_scale_zero", "(1000,FF)", "(0,FF)", "scale must be positive"},
        Mutation{"percent_zero", "slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 0;", "value 0 outside (0, 100)"},
        Mutation{"percent_above_zero", "slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 0.01;", ""},
        Mutation{"percent_hundred", "slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 100;", "value 100 outside (0, 100)"},
        Mutation{"percent_below_hundred", "slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 99.99;", ""},
        Mutation{"slew_upper_equal_lower", "slew_upper_threshold_pct_fall :  70.00000000;", "slew_upper_threshold_pct_fall : 30;",
                 "attribute slew_upper_threshold_pct_fall: not above slew_lower_threshold_pct_fall"},
        Mutation{"slew_upper_just_above_lower", "slew_upper_threshold_pct_fall :  70.00000000;", "slew_upper_threshold_pct_fall : 30.01;", ""},
        Mutation{"slew_lower_above_upper", "slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 95;",
                 "attribute slew_upper_threshold_pct_rise: not above slew_lower_threshold_pct_rise"},
        Mutation{"derate_one", "slew_derate_from_library : 0.5;", "slew_derate_from_library : 1;", ""},
        Mutation{"derate_above_one", "slew_derate_from_library : 0.5;", "slew_derate_from_library : 1.0001;", "value 1.0001 outside (0, 1]"},
        Mutation{"derate_zero", "slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;", "value 0 outside (0, 1]"},
        Mutation{"nom_voltage_zero", "nom_voltage : 1200;", "nom_voltage : 0;", "attribute nom_voltage: value 0 outside"},
        Mutation{"max_transition_negative", "default_max_transition : 150;", "default_max_transition : -1;", "attribute default_max_transition: value -1 outside"},
        Mutation{"attribute_twice", "  nom_process : 1;\n", "  nom_process : 1;\n  nom_process : 2;\n", "attribute nom_process: given twice"},
        Mutation{"slews_repeated", "2.5, \\\n10\"", "2.5, \\\n2.5\"", "slews must be non-negative and increasing"},
        Mutation{"slews_decreasing", "(\"1, 2.5,", "(\"3, 2.5,", "slews must be non-negative and increasing"},
        Mutation{"slews_negative", "(\"1, 2.5,", "(\"-1, 2.5,", "slews must be non-negative and increasing"},
        Mutation{"slews_start_at_zero", "(\"1, 2.5,", "(\"0, 2.5,", ""},
        Mutation{"slews_garbled", "(\"1, 2.5,", "(\"1, 2.5x,", "garbled number '2.5x'"},
        Mutation{"slews_empty_entry", "(\"1, 2.5,", "(\"1, , 2.5,", "garbled number ''"},
        Mutation{"waveform_without_index", "    index_1 (\"1, 2.5, \\\n10\");\n", "", "group has no index_1"},
        Mutation{"waveform_twice", "  cell (edge_inv)",
                 "  normalized_driver_waveform (driver_waveform_template) {\n    index_1 (\"1\");\n  }\n  cell (edge_inv)",
                 "normalized_driver_waveform: more than one group"},
        Mutation{"comment_not_closed", "must never be read */", "must never be read", "comment not closed"},
        Mutation{"group_not_closed", "    temperature : -40;\n  }\n", "    temperature : -40;\n", "not closed"},
        Mutation{"missing_colon", "nom_temperature : -40;", "nom_temperature -40;", "expected ':' or '(' after nom_temperature"},
        Mutation{"not_a_library", "library(edge_header){", "librar(edge_header){", "expected the library group"}),
    [](const testing::TestParamInfo<Mutation>& info) { return info.param.name; });

}  // namespace
