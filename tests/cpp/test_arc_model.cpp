// Arc model tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <array>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/characterise.hpp"
#include "jiwear/netlist.hpp"

namespace {

using jiwear::testing::expect_same_result;

using jiwear::testing::any_failure_of;

using jiwear::ArcResult;
using jiwear::ArcValues;
using jiwear::CellResult;
using jiwear::DeviceType;
using jiwear::GroupInfo;
using jiwear::Sensitivity;
using jiwear::StateTables;
using jiwear::Table;
using jiwear::quantity_count;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kCases = kRoot + "/tests/cases/arc_model/";
const std::string kNand3 = "sky130_fd_sc_hd__nand3_2";
const std::string kNand3Netlist = kRoot + "/tests/fixtures/netlist/sky130_fd_sc_hd__nand3_2.extracted.spice";
const std::string kFits = kCases + "sky130hd_tt_fits.json";
const std::vector<jiwear::Flavour> kFlavours{{"sky130_fd_pr__nfet_01v8", DeviceType::nmos},
                                             {"sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos}};
const char* const kQuantityNames[quantity_count] = {"delay_rise", "transition_rise", "delay_fall", "transition_fall"};

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;


using jiwear::testing::expect_contains;

// Vth and supply of the tt fits file, which came from `jiwear devices`
struct FitsFacts {
  double vdd_v;
  double nmos_vth_v;
  double pmos_vth_v;
};

FitsFacts fits_facts() {
  std::ifstream file(kFits);
  if (!file) throw std::runtime_error("cannot open " + kFits);
  nlohmann::json fits = nlohmann::json::parse(file);
  FitsFacts facts{fits.at("vdd_v").get<double>(), 0.0, 0.0};
  for (const auto& flavour : fits.at("flavours")) {
    double vth = flavour.at("fit").at("vth_v").get<double>();
    if (flavour.at("model") == "sky130_fd_pr__nfet_01v8") facts.nmos_vth_v = vth;
    if (flavour.at("model") == "sky130_fd_pr__pfet_01v8_hvt") facts.pmos_vth_v = vth;
  }
  if (facts.nmos_vth_v == 0.0 || facts.pmos_vth_v == 0.0) throw std::runtime_error(kFits + " lacks a flavour");
  return facts;
}

// Quadratic through two shift runs

TEST(QuadraticThrough, RecoversKnownCoefficients) {
  // q(x) = 120 ps/V x + 500 ps/V^2 x^2 at 40 mV and 80 mV:
  //   first  = 120 * 0.04 + 500 * 0.0016 = 4.8 + 0.8 = 5.6 ps
  //   second = 120 * 0.08 + 500 * 0.0064 = 9.6 + 3.2 = 12.8 ps
  //   a = (4 * 5.6 - 12.8) / (2 * 0.04) = 9.6 / 0.08 = 120 ps/V
  //   b = (12.8 - 2 * 5.6) / (2 * 0.04^2) = 1.6 / 0.0032 = 500 ps/V^2
  auto [a, b] = jiwear::quadratic_through(5.6 * ps, 12.8 * ps, 0.04);
  std::cout << "  rising curve: a " << a / ps << " ps/V, b " << b / ps << " ps/V^2" << std::endl;
  EXPECT_NEAR(a, 120 * ps, 1e-9 * ps);
  EXPECT_NEAR(b, 500 * ps, 1e-9 * ps);

  // q(x) = 80 ps/V x - 200 ps/V^2 x^2: first = 3.2 - 0.32 = 2.88 ps, second = 6.4 - 1.28 = 5.12 ps
  std::tie(a, b) = jiwear::quadratic_through(2.88 * ps, 5.12 * ps, 0.04);
  std::cout << "  bending curve: a " << a / ps << " ps/V, b " << b / ps << " ps/V^2" << std::endl;
  EXPECT_NEAR(a, 80 * ps, 1e-9 * ps);
  EXPECT_NEAR(b, -200 * ps, 1e-9 * ps);

  // a small step of 1 mV: first = 0.12 + 0.0005 = 0.1205 ps, second = 0.24 + 0.002 = 0.242 ps
  std::tie(a, b) = jiwear::quadratic_through(0.1205 * ps, 0.242 * ps, 0.001);
  std::cout << "  1 mV step: a " << a / ps << " ps/V, b " << b / ps << " ps/V^2" << std::endl;
  EXPECT_NEAR(a, 120 * ps, 1e-6 * ps);
  EXPECT_NEAR(b, 500 * ps, 1e-3 * ps);
}

TEST(QuadraticThrough, StepThatIsNotPositiveThrows) {
  for (double step : {0.0, -1e-9, -0.04, std::numeric_limits<double>::quiet_NaN()}) {
    SCOPED_TRACE(step);
    EXPECT_THROW(jiwear::quadratic_through(5.6 * ps, 12.8 * ps, step), std::invalid_argument);
    std::cout << "  step " << step << " V: " << any_failure_of([&] { jiwear::quadratic_through(5.6 * ps, 12.8 * ps, step); })
              << std::endl;
  }
}

TEST(CouplingThrough, LeastSquaresOverBothSteps) {
  // excess = c x^2 with c = 50 ps/V^2: 0.08 ps at 40 mV, 0.32 ps at 80 mV
  //   c = (0.08 + 4 * 0.32) / (17 * 0.04^2) = 1.36 / 0.0272 = 50 ps/V^2
  double c = jiwear::coupling_through(0.08 * ps, 0.32 * ps, 0.04);
  std::cout << "  exact points: c " << c / ps << " ps/V^2" << std::endl;
  EXPECT_NEAR(c, 50 * ps, 1e-9 * ps);

  // 0.1 ps and 0.3 ps lie on no parabola through the origin; the least-squares c solves
  //   0.0016 (0.1 - 0.0016 c) + 0.0064 (0.3 - 0.0064 c) = 0, so c = 0.00208 / 0.00004352 = 47.794118 ps/V^2
  c = jiwear::coupling_through(0.1 * ps, 0.3 * ps, 0.04);
  std::cout << "  scattered points: c " << c / ps << " ps/V^2" << std::endl;
  EXPECT_NEAR(c, 0.00208 / 0.00004352 * ps, 1e-9 * ps);

  for (double step : {0.0, -1e-9}) {
    SCOPED_TRACE(step);
    EXPECT_THROW(jiwear::coupling_through(0.08 * ps, 0.32 * ps, step), std::invalid_argument);
  }
}

// Transistor groups

struct ExpectedGroup {
  std::string name;
  DeviceType type;
  std::string gate;
  std::vector<std::string> devices;
  std::vector<double> weights;
};

void expect_groups(const std::vector<GroupInfo>& groups, const std::vector<ExpectedGroup>& expected,
                   const FitsFacts& facts) {
  ASSERT_EQ(groups.size(), expected.size());
  for (std::size_t i = 0; i < groups.size(); ++i) {
    const GroupInfo& group = groups[i];
    SCOPED_TRACE(expected[i].name);
    std::cout << "  " << group.name << ": " << (group.type == DeviceType::nmos ? "nmos" : "pmos") << " gate "
              << group.gate << ", " << group.model << " W " << group.width_nm << " nm L " << group.length_nm
              << " nm, weights";
    for (double weight : group.weights) std::cout << " " << weight;
    std::cout << ", Vth " << group.vth_v * 1e3 << " mV" << std::endl;
    EXPECT_EQ(group.name, expected[i].name);
    EXPECT_EQ(group.type, expected[i].type);
    EXPECT_EQ(group.gate, expected[i].gate);
    EXPECT_EQ(group.devices, expected[i].devices);
    ASSERT_EQ(group.weights.size(), expected[i].weights.size());
    for (std::size_t f = 0; f < group.weights.size(); ++f) EXPECT_NEAR(group.weights[f], expected[i].weights[f], 1e-6);
    bool nmos = expected[i].type == DeviceType::nmos;
    EXPECT_EQ(group.model, nmos ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_NEAR(group.length_nm, 150.0, 1e-6);
    EXPECT_NEAR(group.width_nm, nmos ? 650.0 : 1000.0, 1e-6);
    EXPECT_DOUBLE_EQ(group.vth_v, nmos ? facts.nmos_vth_v : facts.pmos_vth_v);
  }
}

TEST(TransistorGroups, Nand3FingersPairUp) {
  FitsFacts facts = fits_facts();
  jiwear::Subcircuit cell = jiwear::read_subcircuit(kNand3Netlist, kNand3, kFlavours, jiwear::LengthUnit::micrometre);
  std::vector<GroupInfo> groups = jiwear::transistor_groups(cell, kFits);
  expect_groups(groups,
                {{"X0+X2", DeviceType::nmos, "C", {"X0", "X2"}, {650, 650}},
                 {"X1+X3", DeviceType::pmos, "B", {"X1", "X3"}, {1000, 1000}},
                 {"X4+X10", DeviceType::pmos, "A", {"X4", "X10"}, {1000, 1000}},
                 {"X5+X11", DeviceType::nmos, "A", {"X5", "X11"}, {650, 650}},
                 {"X6+X9", DeviceType::nmos, "B", {"X6", "X9"}, {650, 650}},
                 {"X7+X8", DeviceType::pmos, "C", {"X7", "X8"}, {1000, 1000}}},
                facts);
}

TEST(TransistorGroups, MultiplierScalesTheWeight) {
  FitsFacts facts = fits_facts();
  jiwear::Subcircuit cell = jiwear::read_subcircuit(kCases + "finger_inverter.spice", "finger_inverter", kFlavours,
                                                    jiwear::LengthUnit::micrometre);
  expect_groups(jiwear::transistor_groups(cell, kFits),
                {{"X0+X1", DeviceType::nmos, "A", {"X0", "X1"}, {650, 1300}},
                 {"X2+X3", DeviceType::pmos, "A", {"X2", "X3"}, {3000, 1000}}},
                facts);
}

TEST(TransistorGroups, FitsWithinHalfANanometreMatch) {
  jiwear::Subcircuit cell = jiwear::read_subcircuit(kNand3Netlist, kNand3, kFlavours, jiwear::LengthUnit::micrometre);
  std::vector<GroupInfo> groups = jiwear::transistor_groups(cell, kCases + "fits_pmos_width_within.json");
  ASSERT_EQ(groups.size(), 6u);
  std::cout << "  pmos fit at 1000.4 nm serves " << groups[1].name << ", Vth " << groups[1].vth_v * 1e3 << " mV"
            << std::endl;
  EXPECT_DOUBLE_EQ(groups[1].vth_v, fits_facts().pmos_vth_v);
}

TEST(TransistorGroups, FitsLackingAFlavourOrSizeThrow) {
  jiwear::Subcircuit cell = jiwear::read_subcircuit(kNand3Netlist, kNand3, kFlavours, jiwear::LengthUnit::micrometre);
  for (const std::string name : {"fits_without_pmos.json", "fits_pmos_width_past.json"}) {
    SCOPED_TRACE(name);
    std::string message = any_failure_of([&] { jiwear::transistor_groups(cell, kCases + name); });
    std::cout << "  " << name << ": " << message << std::endl;
    expect_contains(message, "sky130_fd_pr__pfet_01v8_hvt");
    expect_contains(message, "X1");
  }
}

TEST(TransistorGroups, GarbledOrMissingFitsThrow) {
  jiwear::Subcircuit cell = jiwear::read_subcircuit(kNand3Netlist, kNand3, kFlavours, jiwear::LengthUnit::micrometre);
  for (const std::string name : {"fits_vth_text.json", "fits_truncated.json", "no_such_fits.json"}) {
    SCOPED_TRACE(name);
    std::string path = kCases + name;
    std::string message;
    bool runtime = false;
    try {
      jiwear::transistor_groups(cell, path);
      ADD_FAILURE() << "no error was raised";
    } catch (const std::runtime_error& error) {
      message = error.what();
      runtime = true;
    } catch (const std::exception& error) {
      message = error.what();
    }
    std::cout << "  " << name << ": " << message << std::endl;

    // require an error that names the bad file
    EXPECT_TRUE(runtime) << "not a std::runtime_error: " << message;
    expect_contains(message, path);
  }
}

// Group shifts

struct FingerCell {
  CellResult cell;
  FitsFacts facts;
};

FingerCell finger_cell() {
  FingerCell out;
  out.facts = fits_facts();
  jiwear::Subcircuit netlist = jiwear::read_subcircuit(kCases + "finger_inverter.spice", "finger_inverter", kFlavours,
                                                       jiwear::LengthUnit::micrometre);
  out.cell.cell = "finger_inverter";
  out.cell.vdd = out.facts.vdd_v;
  out.cell.groups = jiwear::transistor_groups(netlist, kFits);
  if (out.cell.groups.size() != 2) throw std::runtime_error("finger_inverter should hold two groups");
  return out;
}

TEST(GroupShifts, MeanIsWeightedByWidthTimesMultiplier) {
  CellResult cell = finger_cell().cell;

  // X0+X1: (650 * 40 + 1300 * 10) / 1950 = 39000 / 1950 = 20 mV
  // X2+X3: (3000 * 50 + 1000 * 30) / 4000 = 180000 / 4000 = 45 mV
  std::vector<double> shifts = jiwear::group_shifts(cell, {{"X0", 0.040}, {"X1", 0.010}, {"X2", 0.050}, {"X3", 0.030}});
  ASSERT_EQ(shifts.size(), 2u);
  std::cout << "  X0 40 mV, X1 10 mV -> " << shifts[0] * 1e3 << " mV; X2 50 mV, X3 30 mV -> " << shifts[1] * 1e3
            << " mV" << std::endl;
  EXPECT_NEAR(shifts[0], 0.020, 1e-15);
  EXPECT_NEAR(shifts[1], 0.045, 1e-15);

  // X0+X1: (650 * 10 + 1300 * 40) / 1950 = 58500 / 1950 = 30 mV
  // X2+X3: (3000 * 30 + 1000 * 50) / 4000 = 140000 / 4000 = 35 mV
  shifts = jiwear::group_shifts(cell, {{"X0", 0.010}, {"X1", 0.040}, {"X2", 0.030}, {"X3", 0.050}});
  ASSERT_EQ(shifts.size(), 2u);
  std::cout << "  X0 10 mV, X1 40 mV -> " << shifts[0] * 1e3 << " mV; X2 30 mV, X3 50 mV -> " << shifts[1] * 1e3
            << " mV" << std::endl;
  EXPECT_NEAR(shifts[0], 0.030, 1e-15);
  EXPECT_NEAR(shifts[1], 0.035, 1e-15);
}

TEST(GroupShifts, ShiftUpToVddMinusVth) {
  FingerCell finger = finger_cell();
  const CellResult& cell = finger.cell;
  double nmos_room = finger.facts.vdd_v - finger.facts.nmos_vth_v;
  double pmos_room = finger.facts.vdd_v - finger.facts.pmos_vth_v;
  std::cout << "  Vdd - Vth: nmos " << nmos_room * 1e3 << " mV, pmos " << pmos_room * 1e3 << " mV" << std::endl;
  auto shifts_of = [](double nmos, double pmos) {
    return std::map<std::string, double>{{"X0", nmos}, {"X1", nmos}, {"X2", pmos}, {"X3", pmos}};
  };
  const double margin = 1e-6;

  // accept 1 uV below both
  std::vector<double> shifts = jiwear::group_shifts(cell, shifts_of(nmos_room - margin, pmos_room - margin));
  std::cout << "  1 uV below: " << shifts[0] * 1e3 << " mV, " << shifts[1] * 1e3 << " mV accepted" << std::endl;
  EXPECT_NEAR(shifts[0], nmos_room - margin, 1e-12);
  EXPECT_NEAR(shifts[1], pmos_room - margin, 1e-12);

  // refuse the nmos group 1 uV past
  std::string message = any_failure_of([&] { jiwear::group_shifts(cell, shifts_of(nmos_room + margin, 0.0)); });
  std::cout << "  nmos 1 uV past: " << message << std::endl;
  expect_contains(message, "X0+X1");
  expect_contains(message, "1800 mV");
  expect_contains(message, "759.742 mV");

  // refuse the pmos group 1 uV past, with the nmos group at the same shift well inside its headroom
  message = any_failure_of([&] { jiwear::group_shifts(cell, shifts_of(pmos_room + margin, pmos_room + margin)); });
  std::cout << "  pmos 1 uV past: " << message << std::endl;
  expect_contains(message, "X2+X3");
  expect_contains(message, "865.648 mV");
  EXPECT_EQ(message.find("X0+X1"), std::string::npos) << message;
}

TEST(GroupShifts, MissingOrUnknownTransistorThrows) {
  CellResult cell = finger_cell().cell;
  std::string message = any_failure_of([&] { jiwear::group_shifts(cell, {{"X0", 0.01}, {"X1", 0.01}, {"X2", 0.01}}); });
  std::cout << "  without X3: " << message << std::endl;
  expect_contains(message, "X3");
  message = any_failure_of(
      [&] { jiwear::group_shifts(cell, {{"X0", 0.01}, {"X1", 0.01}, {"X2", 0.01}, {"X3", 0.01}, {"X4", 0.01}}); });
  std::cout << "  with X4: " << message << std::endl;
  expect_contains(message, "X4");
}

// Synthetic arc model
//
// Full grid 10, 50, 130 ps by 1, 5, 13 fF; sensitivity grid 10, 130 ps by 1, 13 fF (indices 0 and 2).
// State low (S = 0) has the delay_rise table below, and every other quantity q is that table plus
// kFreshOffset[q]. Its slopes (full grid), curvatures and coupling (sensitivity grid) for groups 0 and 1 are
// the tables below scaled by kResponseScale[q]. Group 2 is flagged zero and holds 1e6 ps/V everywhere, so any
// use of it shows. State high (S = 1) adds kHighOffset[q] to the fresh tables, keeps only the group 0 response
// and has no coupling.

const std::vector<double> kSlews{10 * ps, 50 * ps, 130 * ps};
const std::vector<double> kLoads{1 * fF, 5 * fF, 13 * fF};
const Table kDelayRise{{20, 31, 52}, {27, 39, 63}, {44, 58, 87}};  // ps
const std::array<double, quantity_count> kFreshOffset{0, 4, 7, 11};  // ps
const std::array<double, quantity_count> kHighOffset{5, -1, 9, 2};   // ps
const std::array<double, quantity_count> kResponseScale{1, 0.5, 2, 1.5};
const Table kLinear0{{40, 52, 70}, {61, 75, 98}, {90, 112, 150}};  // ps/V
const Table kQuadratic0{{100, 160}, {220, 300}};                    // ps/V^2
const Table kLinear1{{25, 29, 35}, {38, 46, 63}, {60, 78, 110}};
const Table kQuadratic1{{-50, 80}, {40, 200}};
const Table kProduct{{-30, 45}, {60, -20}};  // ps/V^2, groups 0 and 1
const Table kUnusedFull{{1e6, 1e6, 1e6}, {1e6, 1e6, 1e6}, {1e6, 1e6, 1e6}};
const Table kUnused{{1e6, 1e6}, {1e6, 1e6}};
const std::vector<double> kShifts{0.03, 0.05, 0.04};  // V

Table scaled(const Table& table, double scale, double offset) {
  Table out = table;
  for (auto& row : out)
    for (double& value : row) value = (value + offset) * scale;
  return out;
}

std::array<Table, quantity_count> per_quantity(const Table& table) {
  std::array<Table, quantity_count> out;
  for (int q = 0; q < quantity_count; ++q) out[q] = scaled(table, kResponseScale[q] * ps, 0.0);
  return out;
}

Sensitivity response_of(const Table& linear, const Table& quadratic, bool zero) {
  Sensitivity response;
  response.zero = zero;
  response.linear = per_quantity(linear);
  response.quadratic = per_quantity(quadratic);
  return response;
}

jiwear::Coupling coupling_of(std::size_t first, std::size_t second) {
  jiwear::Coupling coupling;
  coupling.first = first;
  coupling.second = second;
  coupling.product = per_quantity(kProduct);
  return coupling;
}

StateTables low_state() {
  StateTables state;
  state.side = {{"S", false}};
  state.positive = true;
  for (int q = 0; q < quantity_count; ++q) state.fresh[q] = scaled(kDelayRise, ps, kFreshOffset[q]);
  state.groups = {response_of(kLinear0, kQuadratic0, false), response_of(kLinear1, kQuadratic1, false),
                  response_of(kUnusedFull, kUnused, true)};
  state.couplings = {coupling_of(0, 1)};
  return state;
}

StateTables high_state() {
  StateTables state = low_state();
  state.side = {{"S", true}};
  for (int q = 0; q < quantity_count; ++q)
    state.fresh[q] = scaled(kDelayRise, ps, kFreshOffset[q] + kHighOffset[q]);
  state.groups[1] = response_of(kUnusedFull, kUnused, true);
  state.couplings.clear();
  return state;
}

GroupInfo group_of(const std::string& name, DeviceType type, const std::string& gate, double vth) {
  GroupInfo group;
  group.name = name;
  group.type = type;
  group.gate = gate;
  for (std::size_t start = 0, end; start <= name.size(); start = end + 1) {
    end = name.find('+', start);
    if (end == std::string::npos) end = name.size();
    group.devices.push_back(name.substr(start, end - start));
    group.weights.push_back(type == DeviceType::nmos ? 650.0 : 1000.0);
  }
  group.model = type == DeviceType::nmos ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt";
  group.length_nm = 150.0;
  group.width_nm = type == DeviceType::nmos ? 650.0 : 1000.0;
  group.vth_v = vth;
  return group;
}

CellResult model_cell(const std::vector<StateTables>& states) {
  FitsFacts facts = fits_facts();
  CellResult cell;
  cell.cell = "model_case";
  cell.corner = "tt";
  cell.vdd = facts.vdd_v;
  cell.slews_s = kSlews;
  cell.loads_f = kLoads;
  cell.sensitivity_slews = {0, 2};
  cell.sensitivity_loads = {0, 2};
  cell.groups = {group_of("X0+X1", DeviceType::nmos, "A", facts.nmos_vth_v),
                 group_of("X2+X3", DeviceType::pmos, "A", facts.pmos_vth_v),
                 group_of("X4", DeviceType::nmos, "S", facts.nmos_vth_v)};
  ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  arc.sense = "positive_unate";
  arc.states = states;
  cell.arcs = {arc};
  cell.capacitance = {{"A", {1.5 * fF, 1.25 * fF}}, {"S", {1.75 * fF, 2.0 * fF}}};
  cell.functions = {{"Y", "A"}};
  cell.worst_between_points_pct = 1.25;
  cell.worst_between_points_ps = 0.75;
  cell.transients = 42;
  cell.settle_loads_f = {1 * fF, 13 * fF};
  cell.settle_transitions_s = {12 * ps, 95 * ps};
  return cell;
}

// Swaps groups 0 and 1, in the cell, in every state and in every coupling
CellResult swapped_groups(CellResult cell) {
  auto other = [](std::size_t g) -> std::size_t { return g == 0 ? 1 : g == 1 ? 0 : g; };
  std::swap(cell.groups[0], cell.groups[1]);
  for (auto& arc : cell.arcs)
    for (auto& state : arc.states) {
      std::swap(state.groups[0], state.groups[1]);
      for (auto& coupling : state.couplings) {
        coupling.first = other(coupling.first);
        coupling.second = other(coupling.second);
      }
    }
  return cell;
}

void print_values(const std::string& label, const ArcValues& values) {
  std::cout << "  " << label << ":";
  for (int q = 0; q < quantity_count; ++q) std::cout << " " << kQuantityNames[q] << " " << values[q] / ps;
  std::cout << " ps" << std::endl;
}

void expect_values(const ArcValues& values, const std::array<double, quantity_count>& expected_ps) {
  for (int q = 0; q < quantity_count; ++q)
    EXPECT_NEAR(values[q], expected_ps[q] * ps, 1e-9 * ps) << kQuantityNames[q];
}

// Response of state low at a corner of both grids, in ps
double corner_response_ps(std::size_t i, std::size_t j) {
  std::size_t si = i / 2, sj = j / 2;
  return kLinear0[i][j] * kShifts[0] + kQuadratic0[si][sj] * kShifts[0] * kShifts[0] + kLinear1[i][j] * kShifts[1] +
         kQuadratic1[si][sj] * kShifts[1] * kShifts[1] + kProduct[si][sj] * kShifts[0] * kShifts[1];
}

TEST(EvaluateArc, GridPointsAddTheResponses) {
  CellResult cell = model_cell({low_state()});

  // check the corners, which both grids share
  for (std::size_t i : {0u, 2u})
    for (std::size_t j : {0u, 2u}) {
      ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], kSlews[i], kLoads[j], kShifts);
      std::ostringstream label;
      label << kSlews[i] / ps << " ps, " << kLoads[j] / fF << " fF";
      print_values(label.str(), values);
      std::array<double, quantity_count> expected;
      for (int q = 0; q < quantity_count; ++q)
        expected[q] = kDelayRise[i][j] + kFreshOffset[q] + kResponseScale[q] * corner_response_ps(i, j);
      expect_values(values, expected);
    }

  // 50 ps, 5 fF: on the full grid, a third of the way along both sensitivity axes
  //   q0 = 39 ps, a0 = 75 ps/V, a1 = 46 ps/V
  //   b0 = (4 * 100 + 2 * 220 + 2 * 160 + 300) / 9 = 1460 / 9 = 162.222 ps/V^2
  //   b1 = (4 * -50 + 2 * 40 + 2 * 80 + 200) / 9 = 240 / 9 = 26.667 ps/V^2
  //   c  = (4 * -30 + 2 * 60 + 2 * 45 - 20) / 9 = 70 / 9 = 7.778 ps/V^2
  //   response = 75 * 0.03 + 162.222 * 0.0009 + 46 * 0.05 + 26.667 * 0.0025 + 7.778 * 0.03 * 0.05
  //            = 2.396 + 2.366667 + 0.011667 = 4.774333 ps
  double response = 75 * 0.03 + 0.0009 * 1460.0 / 9.0 + 46 * 0.05 + 0.0025 * 240.0 / 9.0 + 0.0015 * 70.0 / 9.0;
  ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], 50 * ps, 5 * fF, kShifts);
  print_values("50 ps, 5 fF", values);
  std::array<double, quantity_count> expected;
  for (int q = 0; q < quantity_count; ++q) expected[q] = 39 + kFreshOffset[q] + kResponseScale[q] * response;
  expect_values(values, expected);
  EXPECT_NEAR(values[0], 43.774333 * ps, 1e-6 * ps);

  // check that zero shifts give the fresh table
  values = jiwear::evaluate_arc(cell, cell.arcs[0], 50 * ps, 13 * fF, {0.0, 0.0, 0.0});
  print_values("50 ps, 13 fF fresh", values);
  for (int q = 0; q < quantity_count; ++q) expected[q] = 63 + kFreshOffset[q];
  expect_values(values, expected);
}

// 70 ps, 10 fF: in the last interval of both full axes and inside the sensitivity grid
//   full grid: x = (70 - 50) / 80 = 0.25, y = (10 - 5) / 8 = 0.625, weights 0.28125, 0.09375, 0.46875, 0.15625
//     q0 = 0.28125 * 39 + 0.09375 * 58 + 0.46875 * 63 + 0.15625 * 87 = 59.53125 ps
//     a0 = 0.28125 * 75 + 0.09375 * 112 + 0.46875 * 98 + 0.15625 * 150 = 100.96875 ps/V
//     a1 = 0.28125 * 46 + 0.09375 * 78 + 0.46875 * 63 + 0.15625 * 110 = 66.96875 ps/V
//   sensitivity grid: x = (70 - 10) / 120 = 0.5, y = (10 - 1) / 12 = 0.75, weights 0.125, 0.125, 0.375, 0.375
//     b0 = 0.125 * 100 + 0.125 * 220 + 0.375 * 160 + 0.375 * 300 = 212.5 ps/V^2
//     b1 = 0.125 * -50 + 0.125 * 40 + 0.375 * 80 + 0.375 * 200 = 103.75 ps/V^2
//     c  = 0.125 * -30 + 0.125 * 60 + 0.375 * 45 + 0.375 * -20 = 13.125 ps/V^2
//   group 0: 100.96875 * 0.03 + 212.5 * 0.0009 = 3.2203125 ps
//   group 1: 66.96875 * 0.05 + 103.75 * 0.0025 = 3.6078125 ps
//   coupling: 13.125 * 0.03 * 0.05 = 0.0196875 ps
//   state low: 59.53125 + offset + scale * 6.8478125 = 66.3790625, 66.95515625, 80.226875, 80.80296875 ps
//   state high: 59.53125 + offset + high offset + scale * 3.2203125
//             = 67.7515625, 64.14140625, 81.971875, 77.36171875 ps
const double kProbeSlew = 70 * ps;
const double kProbeLoad = 10 * fF;
const std::array<double, quantity_count> kLowAtProbe{66.3790625, 66.95515625, 80.226875, 80.80296875};
const std::array<double, quantity_count> kHighAtProbe{67.7515625, 64.14140625, 81.971875, 77.36171875};

TEST(EvaluateArc, OffTheGridInTheLastInterval) {
  CellResult cell = model_cell({low_state()});
  ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  print_values("state low at 70 ps, 10 fF", values);
  expect_values(values, kLowAtProbe);

  cell = model_cell({high_state()});
  values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  print_values("state high at 70 ps, 10 fF", values);
  expect_values(values, kHighAtProbe);
}

TEST(EvaluateArc, CouplingAddsTheProductTerm) {
  // drop the coupling, which lowers state low at the probe by scale * 0.0196875 ps
  CellResult cell = model_cell({low_state()});
  cell.arcs[0].states[0].couplings.clear();
  ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  print_values("state low without coupling", values);
  std::array<double, quantity_count> expected;
  for (int q = 0; q < quantity_count; ++q) expected[q] = kLowAtProbe[q] - kResponseScale[q] * 0.0196875;
  expect_values(values, expected);

  // swap first and second
  cell = model_cell({low_state()});
  std::swap(cell.arcs[0].states[0].couplings[0].first, cell.arcs[0].states[0].couplings[0].second);
  values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  print_values("coupling as (1, 0)", values);
  expect_values(values, kLowAtProbe);

  // shift group 0 alone, which leaves the product out
  values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, {0.03, 0.0, 0.0});
  print_values("group 0 alone", values);
  for (int q = 0; q < quantity_count; ++q) expected[q] = 59.53125 + kFreshOffset[q] + kResponseScale[q] * 3.2203125;
  expect_values(values, expected);

  // accept the last group as a partner and refuse one past it
  cell.arcs[0].states[0].couplings[0].second = 2;
  EXPECT_NO_THROW(jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts));
  cell.arcs[0].states[0].couplings[0].second = 3;
  std::cout << "  coupling to group 3: "
            << any_failure_of([&] { jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts); })
            << std::endl;
}

// Fingers of group 0 at 10 mV and 50 mV: mean 30 mV, as kShifts has, and spread 0.5 * 0.02^2 * 2 = 0.0004 V^2.
// At the probe the sensitivity-grid weights are 0.125, 0.125, 0.375, 0.375 for [0][0], [1][0], [0][1], [1][1]:
//   d = 0.125 * 2000 + 0.125 * 3000 + 0.375 * -500 + 0.375 * 7000 = 3062.5 ps/V^2, so d v = 1.225 ps
const Table kSpread0{{2000, -500}, {3000, 7000}};  // ps/V^2
const std::map<std::string, double> kUnequalFingers{{"X0", 0.01}, {"X1", 0.05}, {"X2", 0.05},
                                                    {"X3", 0.05}, {"X4", 0.04}};

TEST(GroupSpreads, WidthWeightedSpreadOfTheFingers) {
  CellResult cell = model_cell({low_state()});
  std::vector<double> spreads = jiwear::group_spreads(cell, kUnequalFingers);
  std::cout << "  spreads " << spreads[0] << " " << spreads[1] << " " << spreads[2] << " V^2" << std::endl;
  ASSERT_EQ(spreads.size(), 3u);
  EXPECT_NEAR(spreads[0], 0.0004, 1e-15);
  EXPECT_NEAR(spreads[1], 0.0, 1e-15);
  EXPECT_NEAR(spreads[2], 0.0, 1e-15);

  // unequal widths, shares 0.25 and 0.75: mean 20 mV, spread 0.25 * 0.06^2 + 0.75 * 0.02^2 = 0.0012 V^2
  cell.groups[0].weights = {650.0, 1950.0};
  spreads = jiwear::group_spreads(cell, {{"X0", 0.08}, {"X1", 0.0}, {"X2", 0.0}, {"X3", 0.0}, {"X4", 0.0}});
  EXPECT_NEAR(spreads[0], 0.0012, 1e-15);
  std::cout << "  missing transistor: "
            << any_failure_of([&] { jiwear::group_spreads(cell, {{"X0", 0.08}}); }) << std::endl;
}

TEST(EvaluateArc, SpreadAddsItsTermOffTheGrid) {
  CellResult cell = model_cell({low_state()});
  cell.arcs[0].states[0].groups[0].spread = per_quantity(kSpread0);
  std::vector<double> spreads = jiwear::group_spreads(cell, kUnequalFingers);
  ArcValues equal = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  ArcValues unequal = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts, spreads);
  print_values("fingers at their mean", equal);
  print_values("fingers at 10 and 50 mV", unequal);
  expect_values(equal, kLowAtProbe);
  std::array<double, quantity_count> expected;
  for (int q = 0; q < quantity_count; ++q) expected[q] = kLowAtProbe[q] + kResponseScale[q] * 1.225;
  expect_values(unequal, expected);

  // a spread with no table, or on a group without a response, adds nothing
  cell.arcs[0].states[0].groups[0].spread = {};
  expect_values(jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts, spreads), kLowAtProbe);
  cell.arcs[0].states[0].groups[0].spread = per_quantity(kSpread0);
  expect_values(jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts, {0.0, 0.0, 0.0004}),
                kLowAtProbe);

  // the wrong count of spreads, and a table off the sensitivity grid
  std::cout << "  two spreads: "
            << any_failure_of([&] { jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts, {0.0, 0.0}); })
            << std::endl;
  cell.arcs[0].states[0].groups[0].spread[2] = kLinear0;
  std::cout << "  full-grid spread table: " << any_failure_of([&] { jiwear::check_model(cell); }) << std::endl;
}

// Group 0 with its curvature on the full grid: at the probe the full-grid weights are 0.28125, 0.09375, 0.46875,
// 0.15625 for [1][1], [2][1], [1][2], [2][2], so b0 = 140.625 + 75 + 281.25 + 156.25 = 653.125 ps/V^2 in place of
// 212.5, and group 0 adds (653.125 - 212.5) * 0.03^2 = 0.3965625 ps more
const Table kFullQuadratic0{{1, 2, 3}, {4, 500, 600}, {7, 800, 1000}};

TEST(EvaluateArc, CurvatureOnTheFullGridOffTheGridInTheLastInterval) {
  CellResult cell = model_cell({low_state()});
  cell.arcs[0].states[0].groups[0].quadratic = per_quantity(kFullQuadratic0);
  cell.arcs[0].states[0].groups[0].full_curvature = true;
  EXPECT_NO_THROW(jiwear::check_model(cell));
  ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  print_values("full-grid curvature at 70 ps, 10 fF", values);
  std::array<double, quantity_count> expected;
  for (int q = 0; q < quantity_count; ++q) expected[q] = kLowAtProbe[q] + kResponseScale[q] * 0.3965625;
  expect_values(values, expected);

  // round trip, and a sensitivity-grid table under the flag
  CellResult back = jiwear::cell_result_from_json(nlohmann::json::parse(jiwear::to_json(cell).dump()));
  expect_same_result(cell, back);
  EXPECT_TRUE(back.arcs[0].states[0].groups[0].full_curvature);
  cell.arcs[0].states[0].groups[0].quadratic = per_quantity(kQuadratic0);
  std::cout << "  flag on a sensitivity-grid table: " << any_failure_of([&] { jiwear::check_model(cell); })
            << std::endl;
}

TEST(ModelJson, SpreadTablesRoundTrip) {
  CellResult original = model_cell({low_state(), high_state()});
  original.arcs[0].states[0].groups[0].spread = per_quantity(kSpread0);
  CellResult back = jiwear::cell_result_from_json(nlohmann::json::parse(jiwear::to_json(original).dump()));
  expect_same_result(original, back);
  EXPECT_TRUE(back.arcs[0].states[1].groups[0].spread[0].empty());
}

TEST(EvaluateArc, GroupOrderDoesNotMatter) {
  CellResult cell = model_cell({low_state(), high_state()});
  CellResult swapped = swapped_groups(cell);
  std::vector<double> swapped_shifts{kShifts[1], kShifts[0], kShifts[2]};
  for (double slew : {10 * ps, 50 * ps, 70 * ps, 130 * ps})
    for (double load : {1 * fF, 3 * fF, 10 * fF, 13 * fF}) {
      ArcValues straight = jiwear::evaluate_arc(cell, cell.arcs[0], slew, load, kShifts);
      ArcValues turned = jiwear::evaluate_arc(swapped, swapped.arcs[0], slew, load, swapped_shifts);
      for (int q = 0; q < quantity_count; ++q)
        EXPECT_NEAR(straight[q], turned[q], 1e-9 * ps) << kQuantityNames[q] << " at " << slew << ", " << load;
    }
  ArcValues turned = jiwear::evaluate_arc(swapped, swapped.arcs[0], kProbeSlew, kProbeLoad, swapped_shifts);
  print_values("groups swapped at 70 ps, 10 fF", turned);

  // check that the crossed shift vector differs
  ArcValues crossed = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, swapped_shifts);
  print_values("shifts crossed at 70 ps, 10 fF", crossed);
  EXPECT_GT(std::fabs(crossed[0] - turned[0]), 0.01 * ps);
}

TEST(EvaluateArc, SlowestStateWinsQuantityByQuantity) {
  std::array<double, quantity_count> slowest;
  for (int q = 0; q < quantity_count; ++q) slowest[q] = std::max(kLowAtProbe[q], kHighAtProbe[q]);

  // check that the probe takes quantities from both states
  EXPECT_GT(kHighAtProbe[jiwear::delay_rise], kLowAtProbe[jiwear::delay_rise]);
  EXPECT_LT(kHighAtProbe[jiwear::transition_rise], kLowAtProbe[jiwear::transition_rise]);

  for (bool low_first : {true, false}) {
    CellResult cell = low_first ? model_cell({low_state(), high_state()}) : model_cell({high_state(), low_state()});
    ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts);
    print_values(low_first ? "low then high" : "high then low", values);
    expect_values(values, slowest);
  }
}

TEST(EvaluateArc, OutsideTheAxesThrows) {
  CellResult cell = model_cell({low_state(), high_state()});
  const double past = 1e-6;

  // accept exactly the ends
  for (double slew : {kSlews.front(), kSlews.back()})
    for (double load : {kLoads.front(), kLoads.back()})
      EXPECT_NO_THROW(jiwear::evaluate_arc(cell, cell.arcs[0], slew, load, kShifts)) << slew << ", " << load;

  // refuse just past each end
  struct Probe {
    std::string label;
    double slew, load;
  };
  for (const Probe& probe : {Probe{"slew below", kSlews.front() * (1 - past), 5 * fF},
                             Probe{"slew above", kSlews.back() * (1 + past), 5 * fF},
                             Probe{"load below", 50 * ps, kLoads.front() * (1 - past)},
                             Probe{"load above", 50 * ps, kLoads.back() * (1 + past)}}) {
    SCOPED_TRACE(probe.label);
    std::string message =
        any_failure_of([&] { jiwear::evaluate_arc(cell, cell.arcs[0], probe.slew, probe.load, kShifts); });
    std::cout << "  " << probe.label << ": " << message << std::endl;
  }

  // refuse it with zero shifts too
  std::string message =
      any_failure_of([&] { jiwear::evaluate_arc(cell, cell.arcs[0], kSlews.back() * (1 + past), 5 * fF, {0, 0, 0}); });
  std::cout << "  slew above, no shift: " << message << std::endl;
}

TEST(EvaluateArc, WrongShiftCountOrResponsesThrow) {
  CellResult cell = model_cell({low_state(), high_state()});
  for (const std::vector<double>& shifts : {std::vector<double>{0.03, 0.05}, std::vector<double>{0.03, 0.05, 0.04, 0.01},
                                            std::vector<double>{}}) {
    std::string message = any_failure_of([&] { jiwear::evaluate_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, shifts); });
    std::cout << "  " << shifts.size() << " shifts: " << message << std::endl;
    expect_contains(message, std::to_string(shifts.size()) + " group shifts for 3 groups");
  }

  CellResult short_state = cell;
  short_state.arcs[0].states[1].groups.pop_back();
  std::cout << "  state with two responses: "
            << any_failure_of([&] { jiwear::evaluate_arc(short_state, short_state.arcs[0], kProbeSlew, kProbeLoad, kShifts); })
            << std::endl;

  CellResult no_state = cell;
  no_state.arcs[0].states.clear();
  std::cout << "  arc without a state: "
            << any_failure_of([&] { jiwear::evaluate_arc(no_state, no_state.arcs[0], kProbeSlew, kProbeLoad, kShifts); })
            << std::endl;

  CellResult bad_index = cell;
  bad_index.sensitivity_loads = {0, 3};
  std::cout << "  sensitivity load index 3: "
            << any_failure_of([&] { jiwear::evaluate_arc(bad_index, bad_index.arcs[0], kProbeSlew, kProbeLoad, kShifts); })
            << std::endl;
}

// Liberty tables from the model

TEST(SetLibertyTables, ZeroShiftsGiveTheSlowestFreshTables) {
  for (bool low_first : {true, false}) {
    SCOPED_TRACE(low_first ? "low first" : "high first");
    CellResult cell = low_first ? model_cell({low_state(), high_state()}) : model_cell({high_state(), low_state()});
    jiwear::set_liberty_tables(cell, {0.0, 0.0, 0.0});
    const ArcResult& arc = cell.arcs[0];
    StateTables low = low_state(), high = high_state();

    // high offsets 5, -1, 9, 2 ps: only transition_rise comes from state low
    std::array<const Table*, quantity_count> written{&arc.rise.delay_s, &arc.rise.transition_s, &arc.fall.delay_s,
                                                     &arc.fall.transition_s};
    std::array<const Table*, quantity_count> expected{&high.fresh[0], &low.fresh[1], &high.fresh[2], &high.fresh[3]};
    for (int q = 0; q < quantity_count; ++q) {
      ASSERT_EQ(written[q]->size(), kSlews.size()) << kQuantityNames[q];
      for (std::size_t i = 0; i < kSlews.size(); ++i) {
        ASSERT_EQ((*written[q])[i].size(), kLoads.size()) << kQuantityNames[q];
        for (std::size_t j = 0; j < kLoads.size(); ++j)
          EXPECT_DOUBLE_EQ((*written[q])[i][j], (*expected[q])[i][j]) << kQuantityNames[q] << " [" << i << "][" << j << "]";
      }
      std::cout << "  " << kQuantityNames[q] << " corners " << (*written[q])[0][0] / ps << " .. "
                << (*written[q])[2][2] / ps << " ps" << std::endl;
    }
  }
}

TEST(SetLibertyTables, ShiftedTablesMatchTheModelAtGridPoints) {
  CellResult cell = model_cell({low_state(), high_state()});
  jiwear::set_liberty_tables(cell, kShifts);
  const ArcResult& arc = cell.arcs[0];
  for (std::size_t i = 0; i < kSlews.size(); ++i)
    for (std::size_t j = 0; j < kLoads.size(); ++j) {
      ArcValues values = jiwear::evaluate_arc(cell, arc, kSlews[i], kLoads[j], kShifts);
      EXPECT_DOUBLE_EQ(arc.rise.delay_s[i][j], values[0]);
      EXPECT_DOUBLE_EQ(arc.rise.transition_s[i][j], values[1]);
      EXPECT_DOUBLE_EQ(arc.fall.delay_s[i][j], values[2]);
      EXPECT_DOUBLE_EQ(arc.fall.transition_s[i][j], values[3]);
    }
  std::cout << "  cell_rise middle " << arc.rise.delay_s[1][1] / ps << " ps, cell_fall corner "
            << arc.fall.delay_s[2][2] / ps << " ps" << std::endl;

  // 50 ps, 5 fF: state low 43.774333 ps against state high 39 + 5 + 2.396 = 46.396 ps
  EXPECT_NEAR(arc.rise.delay_s[1][1], 46.396 * ps, 1e-9 * ps);

  // refuse a shift vector of the wrong length
  std::cout << "  two shifts: " << any_failure_of([&] { jiwear::set_liberty_tables(cell, {0.03, 0.05}); }) << std::endl;
}

// Result file


TEST(ModelJson, RoundTripKeepsGroupsAndStates) {
  CellResult original = model_cell({low_state(), high_state()});
  jiwear::set_liberty_tables(original, kShifts);
  std::string text = jiwear::to_json(original).dump(2);
  CellResult back = jiwear::cell_result_from_json(nlohmann::json::parse(text));
  std::cout << "  " << text.size() << " characters, " << back.groups.size() << " groups, "
            << back.arcs[0].states.size() << " states, " << back.arcs[0].states[0].couplings.size() << " coupling"
            << std::endl;
  expect_same_result(original, back);

  ArcValues values = jiwear::evaluate_arc(back, back.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  print_values("read back at 70 ps, 10 fF", values);
  std::array<double, quantity_count> slowest;
  for (int q = 0; q < quantity_count; ++q) slowest[q] = std::max(kLowAtProbe[q], kHighAtProbe[q]);
  expect_values(values, slowest);
}

TEST(ModelJson, WrongResponseCountThrows) {
  nlohmann::json full = jiwear::to_json(model_cell({low_state(), high_state()}));

  nlohmann::json broken = full;
  broken["arcs"][0]["states"][1]["groups"].erase(2);
  std::string message = any_failure_of([&] { jiwear::cell_result_from_json(broken); });
  std::cout << "  two responses: " << message << std::endl;
  expect_contains(message, "2 group responses for 3 groups");

  broken = full;
  broken["arcs"][0]["states"][0]["groups"].push_back({{"zero", true}});
  message = any_failure_of([&] { jiwear::cell_result_from_json(broken); });
  std::cout << "  four responses: " << message << std::endl;
  expect_contains(message, "4 group responses for 3 groups");

  broken = full;
  broken["groups"].erase(0);
  message = any_failure_of([&] { jiwear::cell_result_from_json(broken); });
  std::cout << "  two groups: " << message << std::endl;
  expect_contains(message, "3 group responses for 2 groups");
}

TEST(ModelJson, MissingOrGarbledKeyThrows) {
  const nlohmann::json full = jiwear::to_json(model_cell({low_state(), high_state()}));
  struct Cut {
    std::string label;
    std::function<void(nlohmann::json&)> apply;
  };
  std::vector<Cut> cuts{
      {"vdd_v", [](nlohmann::json& j) { j.erase("vdd_v"); }},
      {"groups", [](nlohmann::json& j) { j.erase("groups"); }},
      {"sensitivity_slews", [](nlohmann::json& j) { j.erase("sensitivity_slews"); }},
      {"sensitivity_loads", [](nlohmann::json& j) { j.erase("sensitivity_loads"); }},
      {"group vth_v", [](nlohmann::json& j) { j["groups"][1].erase("vth_v"); }},
      {"group weights", [](nlohmann::json& j) { j["groups"][0].erase("weights"); }},
      {"states", [](nlohmann::json& j) { j["arcs"][0].erase("states"); }},
      {"side_state", [](nlohmann::json& j) { j["arcs"][0]["states"][0].erase("side_state"); }},
      {"fresh", [](nlohmann::json& j) { j["arcs"][0]["states"][1].erase("fresh"); }},
      {"fresh cell_fall", [](nlohmann::json& j) { j["arcs"][0]["states"][1]["fresh"].erase("cell_fall"); }},
      {"linear", [](nlohmann::json& j) { j["arcs"][0]["states"][0]["groups"][1].erase("linear"); }},
      {"quadratic", [](nlohmann::json& j) { j["arcs"][0]["states"][1]["groups"][0].erase("quadratic"); }},
      {"zero", [](nlohmann::json& j) { j["arcs"][0]["states"][0]["groups"][2].erase("zero"); }},
      {"couplings", [](nlohmann::json& j) { j["arcs"][0]["states"][1].erase("couplings"); }},
      {"coupling product", [](nlohmann::json& j) { j["arcs"][0]["states"][0]["couplings"][0].erase("product"); }},
      {"coupling to group 3", [](nlohmann::json& j) { j["arcs"][0]["states"][0]["couplings"][0]["second"] = 3; }},
      {"no state", [](nlohmann::json& j) { j["arcs"][0]["states"] = nlohmann::json::array(); }},
      {"group type", [](nlohmann::json& j) { j["groups"][0]["type"] = "xmos"; }},
      {"unmatched weights", [](nlohmann::json& j) { j["groups"][0]["weights"].erase(1); }},
      {"garbled index", [](nlohmann::json& j) { j["sensitivity_loads"][1] = "two"; }},
  };
  for (const Cut& cut : cuts) {
    SCOPED_TRACE(cut.label);
    nlohmann::json broken = full;
    cut.apply(broken);
    std::cout << "  " << cut.label << ": " << any_failure_of([&] { jiwear::cell_result_from_json(broken); }) << std::endl;
  }
}

}  // namespace

namespace {

TEST(SigmaArc, SlowestStateCarriesTheSigmaInBothOrders) {
  const std::map<std::string, double> sigmas{{"X0", 0.010}, {"X1", 0.012}, {"X2", 0.014}, {"X3", 0.011}, {"X4", 0.013}};
  CellResult low_only = model_cell({low_state()});
  CellResult high_only = model_cell({high_state()});
  ArcValues low_values = jiwear::evaluate_arc(low_only, low_only.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  ArcValues high_values = jiwear::evaluate_arc(high_only, high_only.arcs[0], kProbeSlew, kProbeLoad, kShifts);
  ArcValues low_sigma = jiwear::sigma_arc(low_only, low_only.arcs[0], kProbeSlew, kProbeLoad, kShifts, sigmas);
  ArcValues high_sigma = jiwear::sigma_arc(high_only, high_only.arcs[0], kProbeSlew, kProbeLoad, kShifts, sigmas);

  for (bool low_first : {true, false}) {
    CellResult cell = low_first ? model_cell({low_state(), high_state()}) : model_cell({high_state(), low_state()});
    ArcValues sigma = jiwear::sigma_arc(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts, sigmas);
    for (int q = 0; q < quantity_count; ++q) {
      SCOPED_TRACE(std::string(kQuantityNames[q]) + (low_first ? ", low first" : ", high first"));
      // the two states differ in sigma, so picking the wrong one shows
      EXPECT_GT(std::fabs(low_sigma[q] - high_sigma[q]), 0.01 * ps);
      bool high_slower = high_values[q] > low_values[q];
      std::cout << "  " << kQuantityNames[q] << (low_first ? " low first" : " high first") << ": slower state "
                << (high_slower ? "high" : "low") << ", sigma " << sigma[q] / ps << " ps (low " << low_sigma[q] / ps
                << ", high " << high_sigma[q] / ps << ")" << std::endl;
      EXPECT_DOUBLE_EQ(sigma[q], high_slower ? high_sigma[q] : low_sigma[q]);
    }
  }
}

TEST(OnePassSigma, GivesTheValuesAndSigmaOfTheSeparateCalls) {
  const std::map<std::string, double> sigmas{{"X0", 0.010}, {"X1", 0.012}, {"X2", 0.014}, {"X3", 0.011}, {"X4", 0.013}};
  const std::vector<double> zeros(kShifts.size(), 0.0);
  for (bool low_first : {true, false}) {
    CellResult cell = low_first ? model_cell({low_state(), high_state()}) : model_cell({high_state(), low_state()});
    jiwear::FingerSigmas fingers = jiwear::finger_sigmas(cell, sigmas);

    // grid points, a point off the grid in both axes, and one in the last interval of both
    for (const auto& [slew, load] : std::vector<std::pair<double, double>>{
             {kSlews[0], kLoads[0]}, {kSlews[2], kLoads[2]}, {kProbeSlew, kProbeLoad}, {110 * ps, 11 * fF}})
      for (const auto* shifts : {&kShifts, &zeros}) {
        SCOPED_TRACE(std::to_string(slew / ps) + " ps, " + std::to_string(load / fF) + " fF" +
                     (shifts == &zeros ? ", fresh" : ", aged") + (low_first ? ", low first" : ", high first"));
        jiwear::ArcSigmaValues both = jiwear::evaluate_arc_sigma(cell, cell.arcs[0], slew, load, *shifts, fingers);
        ArcValues values = jiwear::evaluate_arc(cell, cell.arcs[0], slew, load, *shifts);
        ArcValues sigma = jiwear::sigma_arc(cell, cell.arcs[0], slew, load, *shifts, sigmas);
        for (int q = 0; q < quantity_count; ++q) {
          EXPECT_EQ(both.values[q], values[q]) << kQuantityNames[q];
          EXPECT_EQ(both.sigma[q], sigma[q]) << kQuantityNames[q];
        }
      }
  }
  CellResult cell = model_cell({low_state(), high_state()});
  jiwear::ArcSigmaValues probe = jiwear::evaluate_arc_sigma(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts,
                                                            jiwear::finger_sigmas(cell, sigmas));
  std::cout << "  at 70 ps, 10 fF: cell_rise " << probe.values[0] / ps << " ps, sigma " << probe.sigma[0] / ps << " ps"
            << std::endl;
  EXPECT_GT(probe.sigma[0], 0.0);
}

TEST(FingerSigmas, RefusesAMissingAnUnknownAndANegativeSigma) {
  CellResult cell = model_cell({low_state()});
  const std::map<std::string, double> good{{"X0", 0.010}, {"X1", 0.012}, {"X2", 0.014}, {"X3", 0.011}, {"X4", 0.013}};
  jiwear::FingerSigmas fingers = jiwear::finger_sigmas(cell, good);
  ASSERT_EQ(fingers.size(), cell.groups.size());
  double shares = 0.0;
  for (const auto& [sigma, share] : fingers[0]) shares += share;
  EXPECT_NEAR(shares, 1.0, 1e-12);

  std::map<std::string, double> missing = good;
  missing.erase("X3");
  expect_contains(any_failure_of([&] { jiwear::finger_sigmas(cell, missing); }), "no threshold sigma given for transistor X3");
  std::map<std::string, double> unknown = good;
  unknown["X9"] = 0.01;
  expect_contains(any_failure_of([&] { jiwear::finger_sigmas(cell, unknown); }), "threshold sigma given for an unknown transistor");
  std::map<std::string, double> negative = good;
  negative["X1"] = -1e-6;
  expect_contains(any_failure_of([&] { jiwear::finger_sigmas(cell, negative); }), "threshold sigma of X1 is not a finite positive value");
  std::map<std::string, double> nan = good;
  nan["X2"] = std::nan("");
  expect_contains(any_failure_of([&] { jiwear::finger_sigmas(cell, nan); }), "threshold sigma of X2");

  // finger sigmas of another cell's grouping are refused by the one-pass evaluation
  jiwear::FingerSigmas short_list(fingers.begin(), fingers.end() - 1);
  expect_contains(any_failure_of([&] {
                    jiwear::evaluate_arc_sigma(cell, cell.arcs[0], kProbeSlew, kProbeLoad, kShifts, short_list);
                  }),
                  "finger sigmas of");
}

}  // namespace

// Non-unate arcs

// Splits the model cell's arc into two states of opposite sense, as a mux select with its two data levels
CellResult select_cell(bool low_first) {
  StateTables low = low_state(), high = high_state();
  low.side = {{"A0", false}, {"A1", true}};
  low.positive = false;
  high.side = {{"A0", true}, {"A1", false}};
  high.positive = true;
  CellResult cell = model_cell({});
  cell.arcs.clear();
  for (const StateTables& state : low_first ? std::vector<StateTables>{low, high} : std::vector<StateTables>{high, low}) {
    ArcResult arc;
    arc.related = "S";
    arc.output = "Y";
    arc.sense = state.positive ? "positive_unate" : "negative_unate";
    arc.when = jiwear::when_of(state.side);
    arc.sdf_cond = jiwear::sdf_cond_of(state.side);
    arc.states = {state};
    cell.arcs.push_back(arc);
  }
  return cell;
}

TEST(NonUnate, KindAndTimingGroupsFromTheStateSenses) {
  EXPECT_EQ(jiwear::arc_kind({true, true, true}), jiwear::ArcKind::unate);
  EXPECT_EQ(jiwear::arc_kind({false}), jiwear::ArcKind::unate);
  EXPECT_EQ(jiwear::arc_kind({false, true}), jiwear::ArcKind::non_unate);
  EXPECT_EQ(jiwear::arc_kind({true, false}), jiwear::ArcKind::non_unate);

  // a unate arc's states in one group, a non-unate arc's one a group
  using Groups = std::vector<std::vector<std::size_t>>;
  EXPECT_EQ(jiwear::timing_groups({false, false, false}), (Groups{{0, 1, 2}}));
  EXPECT_EQ(jiwear::timing_groups({true, false}), (Groups{{0}, {1}}));
  EXPECT_EQ(jiwear::timing_groups({false, true, false}), (Groups{{0}, {1}, {2}}));
  std::cout << "  no state: " << any_failure_of([] { jiwear::timing_groups({}); }) << std::endl;
}

TEST(NonUnate, WhenAndSdfCondOfAState) {
  std::map<std::string, bool> side{{"A1", true}, {"A0", false}};
  EXPECT_EQ(jiwear::when_of(side), "!A0&A1");
  EXPECT_EQ(jiwear::sdf_cond_of(side), "A0 == 1'b0 && A1 == 1'b1");
  EXPECT_EQ(jiwear::when_of({{"B", true}}), "B");
  EXPECT_EQ(jiwear::sdf_cond_of({{"B", false}}), "B == 1'b0");
  std::cout << "  no side input: " << any_failure_of([] { jiwear::when_of({}); }) << std::endl;
  std::cout << "  no side input: " << any_failure_of([] { jiwear::sdf_cond_of({}); }) << std::endl;

  ArcResult arc;
  arc.related = "S";
  arc.output = "Y";
  EXPECT_EQ(jiwear::arc_label(arc), "S->Y");
  arc.when = "!A0&A1";
  EXPECT_EQ(jiwear::arc_label(arc), "S->Y when !A0&A1");
}

TEST(NonUnate, EachWhenGetsItsOwnStateTableInBothOrders) {
  for (bool low_first : {true, false}) {
    SCOPED_TRACE(low_first ? "low first" : "high first");
    CellResult cell = select_cell(low_first);
    jiwear::check_model(cell);
    jiwear::set_liberty_tables(cell, {0.0, 0.0, 0.0});

    // the high state is slower on three quantities, but each when keeps its own state's table
    StateTables low = low_state(), high = high_state();
    for (const ArcResult& arc : cell.arcs) {
      const StateTables& own = arc.when == "!A0&A1" ? low : high;
      EXPECT_EQ(arc.sense, arc.when == "!A0&A1" ? "negative_unate" : "positive_unate");
      std::array<const Table*, quantity_count> written{&arc.rise.delay_s, &arc.rise.transition_s, &arc.fall.delay_s,
                                                       &arc.fall.transition_s};
      for (int q = 0; q < quantity_count; ++q)
        for (std::size_t i = 0; i < kSlews.size(); ++i)
          for (std::size_t j = 0; j < kLoads.size(); ++j)
            EXPECT_DOUBLE_EQ((*written[q])[i][j], own.fresh[q][i][j]) << arc.when << " " << kQuantityNames[q];
      std::cout << "  " << jiwear::arc_label(arc) << " cell_rise corner " << arc.rise.delay_s[0][0] / ps << " ps"
                << std::endl;
    }
    EXPECT_NE(cell.arcs[0].rise.delay_s[0][0], cell.arcs[1].rise.delay_s[0][0]);
  }
}

TEST(NonUnate, ModelJsonKeepsWhenAndSdfCond) {
  CellResult cell = select_cell(true);
  CellResult back = jiwear::cell_result_from_json(nlohmann::json::parse(jiwear::to_json(cell).dump()));
  expect_same_result(cell, back);
  EXPECT_EQ(back.arcs[1].when, "A0&!A1");
  EXPECT_EQ(back.arcs[1].sdf_cond, "A0 == 1'b1 && A1 == 1'b0");

  // a when without its sdf_cond does not read
  nlohmann::json garbled = jiwear::to_json(cell);
  garbled["arcs"][0].erase("sdf_cond");
  std::cout << "  when without sdf_cond: "
            << any_failure_of([&] { jiwear::cell_result_from_json(garbled); }) << std::endl;
  EXPECT_THROW(jiwear::cell_result_from_json(garbled), std::runtime_error);
}

TEST(NonUnate, ModelCheckRefusesAMismatchedWhen) {
  auto refused = [](const std::string& label, CellResult cell) {
    SCOPED_TRACE(label);
    std::cout << "  " << label << ": " << any_failure_of([&] { jiwear::check_model(cell); }) << std::endl;
  };

  CellResult cell = select_cell(true);
  cell.arcs[0].when = "A0&!A1";
  refused("when of the other state", cell);

  cell = select_cell(true);
  cell.arcs[0].sdf_cond = cell.arcs[1].sdf_cond;
  refused("sdf_cond of the other state", cell);

  cell = select_cell(true);
  cell.arcs[0].sense = "positive_unate";
  refused("sense unlike the state's", cell);

  cell = select_cell(true);
  cell.arcs[1] = cell.arcs[0];
  refused("one when twice", cell);

  cell = select_cell(true);
  cell.arcs[0].states.push_back(cell.arcs[1].states[0]);
  refused("two states under one when", cell);

  cell = select_cell(true);
  cell.arcs[1].when.clear();
  cell.arcs[1].sdf_cond.clear();
  refused("a conditional arc beside an unconditional one", cell);
}
