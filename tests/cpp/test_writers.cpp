// Shifted netlist, Liberty and result file writer tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/liberty_header.hpp"
#include "jiwear/liberty_writer.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/shifted.hpp"

namespace {

using jiwear::testing::expect_same_result;

namespace fs = std::filesystem;
using jiwear::CellResult;
using jiwear::DeviceType;
using jiwear::GroupInfo;
using jiwear::Sensitivity;
using jiwear::StateTables;
using jiwear::Subcircuit;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kCell = "sky130_fd_sc_hd__nand3_2";
const std::string kFixture = kRoot + "/tests/fixtures/netlist/sky130_fd_sc_hd__nand3_2.extracted.spice";
const std::string kHeader = kRoot + "/tests/fixtures/liberty/sky130_fd_sc_hd__tt_025C_1v80.header.lib";
const std::vector<jiwear::Flavour> kFlavours{{"sky130_fd_pr__nfet_01v8", DeviceType::nmos},
                                             {"sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos}};

using jiwear::testing::failure_of;

std::string slurp(const fs::path& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open " + path.string());
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::vector<std::string> lines_starting(const std::string& text, const std::string& prefix) {
  std::vector<std::string> found;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);)
    if (line.rfind(prefix, 0) == 0) found.push_back(line);
  return found;
}

// Value of the source line "VSH_<name> ... DC <v>"
double source_value(const std::string& text, const std::string& name, std::string& line_out) {
  auto lines = lines_starting(text, "VSH_" + name + " ");
  if (lines.size() != 1) throw std::runtime_error("expected one source line for " + name);
  line_out = lines.front();
  std::istringstream fields(line_out);
  std::string label, plus, minus, dc, value;
  if (!(fields >> label >> plus >> minus >> dc >> value) || dc != "DC")
    throw std::runtime_error("garbled source line: " + line_out);
  return std::stod(value);
}

class WriterFolder : public jiwear::testing::FolderTest {
 protected:
  WriterFolder() : FolderTest("jiwear_writers_") {}
};

TEST_F(WriterFolder, ShiftedNetlistPutsSourcesOnEveryGate) {
  Subcircuit cell = jiwear::read_subcircuit(kFixture, kCell, kFlavours, jiwear::LengthUnit::micrometre);
  ASSERT_EQ(cell.transistors.size(), 12u);
  std::string destination = (folder / "shifted" / "nand3_2.spice").string();
  jiwear::write_shifted_netlist(kFixture, cell, {{"X5", 0.031}, {"X4", 0.047}}, destination,
                                "shifted test netlist\nsecond comment line");
  std::string text = slurp(destination);

  // header comment
  EXPECT_EQ(text.rfind("* shifted test netlist\n* second comment line\n", 0), 0u);

  // sign by node order
  std::string line;
  EXPECT_DOUBLE_EQ(source_value(text, "X5", line), 0.031);
  std::cout << "  " << line << std::endl;
  EXPECT_EQ(line.rfind("VSH_X5 A sh_X5 DC ", 0), 0u) << line;
  EXPECT_DOUBLE_EQ(source_value(text, "X4", line), 0.047);
  std::cout << "  " << line << std::endl;
  EXPECT_EQ(line.rfind("VSH_X4 sh_X4 A DC ", 0), 0u) << line;
  EXPECT_DOUBLE_EQ(source_value(text, "X0", line), 0.0);
  std::cout << "  " << line << std::endl;

  // one source a transistor
  EXPECT_EQ(lines_starting(text, "VSH_").size(), cell.transistors.size());

  // re-read: every gate is on its own sh_ node, the rest is unchanged
  Subcircuit shifted = jiwear::read_subcircuit(destination, kCell, kFlavours, jiwear::LengthUnit::micrometre);
  EXPECT_EQ(shifted.ports, cell.ports);
  ASSERT_EQ(shifted.transistors.size(), cell.transistors.size());
  for (std::size_t i = 0; i < cell.transistors.size(); ++i) {
    const auto& before = cell.transistors[i];
    const auto& after = shifted.transistors[i];
    EXPECT_EQ(after.name, before.name);
    EXPECT_EQ(after.gate, "sh_" + before.name);
    EXPECT_EQ(after.drain, before.drain);
    EXPECT_EQ(after.source, before.source);
    EXPECT_EQ(after.bulk, before.bulk);
    EXPECT_EQ(after.type, before.type);
    EXPECT_DOUBLE_EQ(after.width_nm, before.width_nm);
    EXPECT_DOUBLE_EQ(after.length_nm, before.length_nm);
    std::string source_line;
    source_value(text, before.name, source_line);
    std::string expected_nodes = before.type == DeviceType::nmos ? before.gate + " sh_" + before.name
                                                                 : "sh_" + before.name + " " + before.gate;
    EXPECT_EQ(source_line.rfind("VSH_" + before.name + " " + expected_nodes + " DC ", 0), 0u) << source_line;
  }
  std::cout << "  re-read " << shifted.transistors.size() << " transistors, " << shifted.lines.size() << " lines"
            << std::endl;
}

TEST_F(WriterFolder, ShiftForUnknownTransistorThrows) {
  Subcircuit cell = jiwear::read_subcircuit(kFixture, kCell, kFlavours, jiwear::LengthUnit::micrometre);
  std::string destination = (folder / "unknown.spice").string();
  std::string message =
      failure_of([&] { jiwear::write_shifted_netlist(kFixture, cell, {{"X12", 0.01}}, destination, "unknown"); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("X12"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(destination));
}

TEST_F(WriterFolder, ShiftNamedInOtherCaseIsNotDropped) {
  // the writer matches names without case; a shift it accepts must reach its source
  Subcircuit cell = jiwear::read_subcircuit(kFixture, kCell, kFlavours, jiwear::LengthUnit::micrometre);
  std::string destination = (folder / "lower.spice").string();
  try {
    jiwear::write_shifted_netlist(kFixture, cell, {{"x5", 0.031}}, destination, "lower case name");
  } catch (const std::runtime_error& error) {
    std::cout << "  refused: " << error.what() << std::endl;
    return;
  }
  std::string line;
  double value = source_value(slurp(destination), "X5", line);
  std::cout << "  " << line << std::endl;
  EXPECT_DOUBLE_EQ(value, 0.031) << "shift for x5 was accepted but written as " << value << " V";
}

TEST_F(WriterFolder, NetlistWithoutTheCellThrows) {
  Subcircuit cell = jiwear::read_subcircuit(kFixture, kCell, kFlavours, jiwear::LengthUnit::micrometre);
  cell.name = "sky130_fd_sc_hd__nand3_1";
  std::string message = failure_of(
      [&] { jiwear::write_shifted_netlist(kFixture, cell, {}, (folder / "other.spice").string(), "other"); });
  std::cout << "  " << message << std::endl;
}

GroupInfo group_of(const std::string& name, DeviceType type, const std::vector<std::string>& devices, double width_nm,
                   double vth_v) {
  GroupInfo group;
  group.name = name;
  group.type = type;
  group.gate = "A";
  group.devices = devices;
  group.weights.assign(devices.size(), width_nm);
  group.model = type == DeviceType::nmos ? kFlavours[0].model : kFlavours[1].model;
  group.length_nm = 150.0;
  group.width_nm = width_nm;
  group.vth_v = vth_v;
  return group;
}

// Response with distinct entries, in s/V and s/V^2
Sensitivity response_of(double linear_ps, double quadratic_ps) {
  Sensitivity response;
  for (int q = 0; q < jiwear::quantity_count; ++q) {
    double linear = (linear_ps + q) * 1e-12;
    double quadratic = (quadratic_ps + 10 * q) * 1e-12;
    response.linear[q] = {{linear, 1.5 * linear}, {2 * linear, 2.75 * linear}};
    response.quadratic[q] = {{quadratic, 1.25 * quadratic}, {-0.5 * quadratic, 3 * quadratic}};
  }
  return response;
}

// State whose fresh tables are the arc's Liberty tables
StateTables state_of(const jiwear::ArcResult& arc, const std::map<std::string, bool>& side) {
  StateTables state;
  state.side = side;
  state.positive = false;
  state.fresh = {arc.rise.delay_s, arc.rise.transition_s, arc.fall.delay_s, arc.fall.transition_s};
  Sensitivity zero;
  zero.zero = true;
  state.groups = {response_of(30, 120), zero};
  return state;
}

// 2 x 2 result with distinct entries in every table, one responsive group and one zero group
CellResult small_result() {
  CellResult result;
  result.cell = kCell;
  result.corner = "tt";
  result.vdd = 1.8;
  result.slews_s = {10e-12, 100e-12};
  result.loads_f = {1e-15, 10e-15};
  result.sensitivity_slews = {0, 1};
  result.sensitivity_loads = {0, 1};

  // Vth of the tt fits in tests/cases/arc_model
  result.groups = {group_of("X5+X11", DeviceType::nmos, {"X5", "X11"}, 650.0, 0.7597424980217294),
                   group_of("X4+X10", DeviceType::pmos, {"X4", "X10"}, 1000.0, 0.865648150838258)};

  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  arc.sense = "negative_unate";
  arc.rise = {{{20e-12, 30e-12}, {40e-12, 50e-12}}, {{11e-12, 13e-12}, {17e-12, 19e-12}}};
  arc.fall = {{{21e-12, 31e-12}, {41e-12, 51e-12}}, {{12e-12, 14e-12}, {18e-12, 23e-12}}};
  arc.states = {state_of(arc, {{"B", true}, {"C", true}})};
  result.arcs.push_back(arc);
  arc.related = "B";
  arc.rise.delay_s[1][1] = 52e-12;
  arc.states = {state_of(arc, {{"A", true}, {"C", true}})};
  result.arcs.push_back(arc);
  result.capacitance = {{"A", {1.5e-15, 1.25e-15}}, {"B", {1.75e-15, 2.0e-15}}, {"C", {1.125e-15, 1.375e-15}}};
  result.functions = {{"Y", "!(A&B&C)"}};
  result.worst_between_points_pct = 1.25;
  result.worst_between_points_ps = 0.75;
  result.transients = 42;
  result.settle_loads_f = {0.5e-15, 1e-15, 2e-15};
  result.settle_transitions_s = {10e-12, 15e-12, 25e-12};
  return result;
}

// The same cell with Liberty tables from the model at 21.3 mV on X5+X11
CellResult aged_result() {
  CellResult result = small_result();
  result.corner = "tt_aged";
  jiwear::set_liberty_tables(result, {0.0213, 0.0});
  return result;
}

struct Library {
  jiwear::Kit kit;
  jiwear::LibraryContent content;
};

Library library_for(const std::string& corner) {
  Library library;
  library.kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  library.content.name = "jiwear_test_" + corner;
  library.content.header = jiwear::read_liberty_header(kHeader);
  library.content.cells = {library.kit.corner(corner).aged() ? aged_result() : small_result()};
  library.content.cells.front().corner = corner;
  library.content.areas_um2 = {{kCell, 6.256}};
  return library;
}

std::string write(Library& library, const std::string& corner) {
  library.content.kit = &library.kit;
  library.content.corner = &library.kit.corner(corner);
  return jiwear::write_liberty(library.content);
}

TEST(WriteLiberty, FreshCorner) {
  Library library = library_for("tt");
  std::string text = write(library, "tt");
  std::cout << "  " << text.size() << " characters" << std::endl;
  EXPECT_NE(text.find("library (jiwear_test_tt) {"), std::string::npos);
  EXPECT_NE(text.find("time_unit : \"1ns\";"), std::string::npos);
  EXPECT_NE(text.find("capacitive_load_unit (1, pf);"), std::string::npos);
  EXPECT_NE(text.find("high-k"), std::string::npos);
  EXPECT_NE(text.find("45 nm study"), std::string::npos);
  EXPECT_NE(text.find("not calibrated"), std::string::npos);
  EXPECT_NE(text.find("no temperature term"), std::string::npos);
  EXPECT_NE(text.find("rebuild with make libs."), std::string::npos);
  EXPECT_EQ(text.find("duty factor"), std::string::npos);
  EXPECT_NE(text.find("nom_voltage : 1.8;"), std::string::npos);
  EXPECT_NE(text.find("area : 6.256;"), std::string::npos);

  // seconds to ns, farads to pF
  EXPECT_NE(text.find("index_1 (\"0.01, 0.1\");"), std::string::npos);
  EXPECT_NE(text.find("index_2 (\"0.001, 0.01\");"), std::string::npos);
  EXPECT_NE(text.find("\"0.02, 0.03\""), std::string::npos);
  EXPECT_NE(text.find("\"0.04, 0.05\""), std::string::npos);
  EXPECT_NE(text.find("\"0.018, 0.023\""), std::string::npos);
  EXPECT_NE(text.find("\"0.04, 0.052\""), std::string::npos);
  EXPECT_NE(text.find("rise_capacitance : 0.0015;"), std::string::npos);
  EXPECT_NE(text.find("fall_capacitance : 0.00125;"), std::string::npos);
  EXPECT_NE(text.find("capacitance : 0.002;"), std::string::npos);
  EXPECT_NE(text.find("function : \"!(A&B&C)\";"), std::string::npos);
  EXPECT_EQ(text.find("e-"), std::string::npos) << "a value was written in seconds or farads";
}

// Two timing groups of one pin pair, each with its state's when and sdf_cond and its own sense
TEST(WriteLiberty, NonUnateArcWritesAGroupAState) {
  Library library = library_for("tt");
  CellResult& cell = library.content.cells.front();
  jiwear::ArcResult positive = cell.arcs[1];
  positive.sense = "positive_unate";
  positive.states.front().positive = true;
  positive.states.front().side = {{"A", false}, {"C", true}};
  positive.when = jiwear::when_of(positive.states.front().side);
  positive.sdf_cond = jiwear::sdf_cond_of(positive.states.front().side);
  cell.arcs[1].when = jiwear::when_of(cell.arcs[1].states.front().side);
  cell.arcs[1].sdf_cond = jiwear::sdf_cond_of(cell.arcs[1].states.front().side);
  cell.arcs.push_back(positive);
  jiwear::check_model(cell);
  std::string text = write(library, "tt");

  // the unate arc A has no condition; B has one group a state
  std::size_t first_b = text.find("related_pin : \"B\";");
  ASSERT_NE(first_b, std::string::npos);
  std::size_t second_b = text.find("related_pin : \"B\";", first_b + 1);
  ASSERT_NE(second_b, std::string::npos);
  std::string before_b = text.substr(0, first_b), first_group = text.substr(first_b, second_b - first_b),
              second_group = text.substr(second_b);
  EXPECT_EQ(before_b.find("when :"), std::string::npos) << "the unate arc got a when";
  jiwear::testing::expect_contains(first_group, "timing_sense : negative_unate;\n        when : \"A&C\";\n        sdf_cond : \"A == 1'b1 && C == 1'b1\";");
  jiwear::testing::expect_contains(second_group, "timing_sense : positive_unate;\n        when : \"!A&C\";\n        sdf_cond : \"A == 1'b0 && C == 1'b1\";");
  std::cout << "  " << second_group.substr(0, 160) << std::endl;
}

TEST(WriteLiberty, AgedCornerNamesDutyAndStressTime) {
  Library library = library_for("tt_aged");
  std::string text = write(library, "tt_aged");
  std::size_t at = text.find("duty factor of");
  ASSERT_NE(at, std::string::npos);
  std::cout << "  " << text.substr(at, text.find('\n', text.find('\n', at) + 1) - at) << std::endl;
  EXPECT_NE(text.find("0.5 after 1e+08 s of stress"), std::string::npos);
  EXPECT_NE(text.find("corner tt_aged"), std::string::npos);

  // cell_rise of A at 10 ps, 1 fF: 20 + 30 * 0.0213 + 120 * 0.0213^2 = 20 + 0.639 + 0.0544428 = 20.6934428 ps
  const auto& arc = library.content.cells.front().arcs.front();
  std::cout << "  aged cell_rise corner " << arc.rise.delay_s[0][0] * 1e12 << " ps" << std::endl;
  EXPECT_NEAR(arc.rise.delay_s[0][0], 20.6934428e-12, 1e-21);
  EXPECT_NE(text.find("\"0.0206934, "), std::string::npos);
  EXPECT_EQ(text.find("\"0.02, 0.03\""), std::string::npos) << "fresh cell_rise row in the aged library";
}

TEST(WriteLiberty, NotANumberThrows) {
  Library library = library_for("tt");
  library.content.cells.front().arcs.front().fall.transition_s[1][0] = std::numeric_limits<double>::quiet_NaN();
  std::string message = failure_of([&] { write(library, "tt"); });
  std::cout << "  " << message << std::endl;
}

TEST(WriteLiberty, MissingAreaThrows) {
  Library library = library_for("tt");
  library.content.areas_um2.clear();
  std::string message = failure_of([&] { write(library, "tt"); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find(kCell), std::string::npos) << message;
}

TEST(WriteLiberty, TableOffTheAxesThrows) {
  Library library = library_for("tt");
  library.content.cells.front().arcs.front().rise.delay_s.pop_back();
  std::cout << "  short table: " << failure_of([&] { write(library, "tt"); }) << std::endl;
  library = library_for("tt");
  library.content.cells.front().arcs.front().rise.delay_s[1].push_back(60e-12);
  std::cout << "  long row: " << failure_of([&] { write(library, "tt"); }) << std::endl;
}

TEST(WriteLiberty, MissingCapacitanceThrows) {
  Library library = library_for("tt");
  library.content.cells.front().capacitance.erase("C");
  std::string message = failure_of([&] { write(library, "tt"); });
  std::cout << "  " << message << std::endl;
}


TEST(ResultJson, RoundTripThroughText) {
  for (const CellResult& original : {small_result(), aged_result()}) {
    std::string text = jiwear::to_json(original).dump(2);
    CellResult back = jiwear::cell_result_from_json(nlohmann::json::parse(text));
    std::cout << "  " << original.corner << ": " << text.size() << " characters" << std::endl;
    expect_same_result(original, back);
  }
}

TEST(ResultJson, MissingKeyThrows) {
  nlohmann::json full = jiwear::to_json(small_result());
  for (const std::string key :
       {"corner", "vdd_v", "slews_s", "sensitivity_loads", "groups", "capacitance_f", "arcs", "settle_loads_f"}) {
    nlohmann::json broken = full;
    broken.erase(key);
    SCOPED_TRACE(key);
    std::string message = failure_of([&] { jiwear::cell_result_from_json(broken); });
    std::cout << "  without " << key << ": " << message << std::endl;
  }
  nlohmann::json broken = full;
  broken["arcs"][0]["liberty"].erase("cell_fall");
  std::cout << "  without cell_fall: " << failure_of([&] { jiwear::cell_result_from_json(broken); }) << std::endl;
  broken = full;
  broken["arcs"][1]["states"][0].erase("side_state");
  std::cout << "  without side_state: " << failure_of([&] { jiwear::cell_result_from_json(broken); }) << std::endl;
  broken = full;
  broken["slews_s"][0] = "ten";
  std::cout << "  garbled slew: " << failure_of([&] { jiwear::cell_result_from_json(broken); }) << std::endl;
}

}  // namespace
