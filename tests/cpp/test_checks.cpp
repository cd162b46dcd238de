// Accuracy-check bounds
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <cmath>
#include <cstdint>
#include <map>
#include <string>
#include <vector>
#include <iostream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "jiwear/checks.hpp"
#include "support.hpp"

namespace {

using jiwear::Bounds;
using jiwear::compare_quantity;

constexpr double ps = 1e-12;

TEST(CompareQuantity, ValueBoundIsTheLargerOfFivePercentAndTwoPicoseconds) {
  // 100 ps: 5% is 5 ps, above 2 ps
  auto inside = compare_quantity("cell_rise", 100 * ps, 100 * ps, 104.99 * ps, 100 * ps, Bounds{});
  auto past = compare_quantity("cell_rise", 100 * ps, 100 * ps, 105.01 * ps, 100 * ps, Bounds{});
  std::cout << "  100 ps: bound " << inside.value_bound_s / ps << " ps" << std::endl;
  EXPECT_NEAR(inside.value_bound_s, 5 * ps, 1e-18);
  EXPECT_TRUE(inside.value_error_s <= inside.value_bound_s);
  EXPECT_FALSE(past.value_error_s <= past.value_bound_s);

  // 20 ps: 5% is 1 ps, so 2 ps holds
  auto small_inside = compare_quantity("cell_rise", 20 * ps, 20 * ps, 21.99 * ps, 20 * ps, Bounds{});
  auto small_past = compare_quantity("cell_rise", 20 * ps, 20 * ps, 22.01 * ps, 20 * ps, Bounds{});
  EXPECT_NEAR(small_inside.value_bound_s, 2 * ps, 1e-18);
  EXPECT_TRUE(small_inside.value_error_s <= small_inside.value_bound_s);
  EXPECT_FALSE(small_past.value_error_s <= small_past.value_bound_s);
}

TEST(CompareQuantity, ShiftBoundIsTheLargerOfTenPercentAndHalfAPicosecond) {
  // ngspice shift 20 ps: bound 2 ps; the model's aged value is also off by the same amount
  auto inside = compare_quantity("cell_fall", 100 * ps, 100 * ps, 121.99 * ps, 120 * ps, Bounds{});
  auto past = compare_quantity("cell_fall", 100 * ps, 100 * ps, 122.01 * ps, 120 * ps, Bounds{});
  std::cout << "  shift 20 ps: bound " << inside.shift_bound_s / ps << " ps, errors " << inside.shift_error_s / ps
            << " and " << past.shift_error_s / ps << " ps" << std::endl;
  EXPECT_TRUE(inside.pass);
  EXPECT_FALSE(past.pass);

  // ngspice shift 3 ps: 10% is 0.3 ps, so 0.5 ps holds
  auto small_inside = compare_quantity("cell_fall", 100 * ps, 100 * ps, 103.49 * ps, 103 * ps, Bounds{});
  auto small_past = compare_quantity("cell_fall", 100 * ps, 100 * ps, 103.51 * ps, 103 * ps, Bounds{});
  EXPECT_NEAR(small_inside.shift_bound_s, 0.5 * ps, 1e-18);
  EXPECT_TRUE(small_inside.pass);
  EXPECT_FALSE(small_past.pass);
}

TEST(CompareQuantity, ShiftOfTheWrongSignFails) {
  // a model that slows where ngspice speeds up, by the same amount
  auto row = compare_quantity("cell_rise", 100 * ps, 100 * ps, 110 * ps, 90 * ps, Bounds{});
  std::cout << "  shift error " << row.shift_error_s / ps << " ps of " << row.shift_bound_s / ps << std::endl;
  EXPECT_FALSE(row.pass);
}

TEST(CompareQuantity, WorseOfFreshAndAgedIsReportedInBothOrders) {
  // fresh off by 4 of 5 ps, aged off by 1 of 5.5 ps: fresh is worse
  auto fresh_worse = compare_quantity("cell_rise", 104 * ps, 100 * ps, 111 * ps, 110 * ps, Bounds{});
  EXPECT_NEAR(fresh_worse.value_error_s, 4 * ps, 1e-18);
  // the other way round
  auto aged_worse = compare_quantity("cell_rise", 101 * ps, 100 * ps, 114 * ps, 110 * ps, Bounds{});
  EXPECT_NEAR(aged_worse.value_error_s, 4 * ps, 1e-18);
  EXPECT_NEAR(aged_worse.value_bound_s, 5.5 * ps, 1e-18);
  std::cout << "  fresh worse " << fresh_worse.value_error_s / ps << " ps, aged worse " << aged_worse.value_error_s / ps
            << " ps" << std::endl;
}

TEST(CompareQuantity, NonFiniteValueThrows) {
  EXPECT_THROW(compare_quantity("cell_rise", 1.0 / 0.0, 100 * ps, 100 * ps, 100 * ps, Bounds{}), std::runtime_error);
  EXPECT_THROW(compare_quantity("cell_rise", 100 * ps, 100 * ps, 0.0 / 0.0, 100 * ps, Bounds{}), std::runtime_error);
}

TEST(SettleTime, FollowsTheLoadSearchAndRefusesAnEmptyTable) {
  jiwear::CellResult cell{};
  cell.cell = "table";
  cell.settle_loads_f = {1e-15, 3e-15};
  cell.settle_transitions_s = {10 * ps, 30 * ps};
  // halfway: 20 ps, so 300 ps + 5 x 20 ps
  EXPECT_NEAR(jiwear::settle_time(cell, 2e-15), 400 * ps, 1e-18);
  EXPECT_NEAR(jiwear::settle_time(cell, 0.5e-15), 350 * ps, 1e-18);
  EXPECT_NEAR(jiwear::settle_time(cell, 4e-15), 450 * ps, 1e-18);
  cell.settle_transitions_s.clear();
  EXPECT_THROW(jiwear::settle_time(cell, 2e-15), std::runtime_error);
}

TEST(CsvRow, CarriesTheVerdict) {
  auto row = compare_quantity("cell_rise", 100 * ps, 100 * ps, 130 * ps, 100 * ps, Bounds{});
  row.cell = "cell";
  row.related = "A";
  row.output = "Y";
  std::string line = jiwear::comparison_csv_row(row);
  std::cout << "  " << line << std::endl;
  EXPECT_NE(line.find(",FAIL"), std::string::npos);
  std::string header = jiwear::comparison_csv_header();
  EXPECT_EQ(std::count(line.begin(), line.end(), ','), std::count(header.begin(), header.end(), ','));
}

}  // namespace

namespace {

std::vector<double> spread(double mean, double sigma, int count) {
  // a fixed set with sample sigma exactly sigma: symmetric pairs around the mean
  std::vector<double> values;
  for (int k = 0; k < count / 2; ++k) {
    values.push_back(mean + sigma);
    values.push_back(mean - sigma);
  }
  // rescale from population to sample sigma
  double n = static_cast<double>(values.size());
  double scale = std::sqrt((n - 1.0) / n);
  for (auto& value : values) value = mean + (value - mean) * scale;
  return values;
}

TEST(CompareSigma, HalvedAndDoubledModelSigmaFail) {
  std::vector<double> samples = spread(1000 * ps, 10 * ps, 100);
  auto right = jiwear::compare_sigma("cell_rise", samples, 1000 * ps, 10 * ps, 20.0, 0.5e-12, 2.5e-12);
  auto halved = jiwear::compare_sigma("cell_rise", samples, 1000 * ps, 5 * ps, 20.0, 0.5e-12, 2.5e-12);
  auto doubled = jiwear::compare_sigma("cell_rise", samples, 1000 * ps, 20 * ps, 20.0, 0.5e-12, 2.5e-12);
  std::cout << "  sample sigma " << right.sample_sigma_s / ps << " ps, bound " << right.bound_s / ps << " ps"
            << std::endl;
  EXPECT_NEAR(right.sample_sigma_s, 10 * ps, 1e-15);
  EXPECT_TRUE(right.pass);
  EXPECT_FALSE(halved.pass);
  EXPECT_FALSE(doubled.pass);
}

TEST(CompareSigma, BoundJustPastTwentyPercentInBothDirections) {
  std::vector<double> samples = spread(1000 * ps, 10 * ps, 100);
  EXPECT_TRUE(jiwear::compare_sigma("q", samples, 1000 * ps, 11.99 * ps, 20.0, 0.5e-12, 2.5e-12).pass);
  EXPECT_FALSE(jiwear::compare_sigma("q", samples, 1000 * ps, 12.01 * ps, 20.0, 0.5e-12, 2.5e-12).pass);
  EXPECT_TRUE(jiwear::compare_sigma("q", samples, 1000 * ps, 8.01 * ps, 20.0, 0.5e-12, 2.5e-12).pass);
  EXPECT_FALSE(jiwear::compare_sigma("q", samples, 1000 * ps, 7.99 * ps, 20.0, 0.5e-12, 2.5e-12).pass);
}

TEST(CompareSigma, FloorOfTheModelSigmaIsReported) {
  std::vector<double> samples = spread(100 * ps, 2.4 * ps, 100);
  auto below = jiwear::compare_sigma("cell_fall", samples, 100 * ps, 2.49 * ps, 20.0, 0.5e-12, 2.5e-12);
  auto at = jiwear::compare_sigma("cell_fall", samples, 100 * ps, 2.5 * ps, 20.0, 0.5e-12, 2.5e-12);
  EXPECT_FALSE(below.floor_met);
  EXPECT_TRUE(at.floor_met);
}

TEST(CompareSigma, TooFewOrGarbledSamplesFail) {
  EXPECT_THROW(jiwear::compare_sigma("q", std::vector<double>(5, 1e-9), 1e-9, 1e-12, 20.0, 0.5e-12, 2.5e-12),
               std::runtime_error);
  std::vector<double> samples = spread(1000 * ps, 10 * ps, 100);
  samples[3] = 0.0 / 0.0;
  EXPECT_THROW(jiwear::compare_sigma("q", samples, 1e-9, 1e-12, 20.0, 0.5e-12, 2.5e-12), std::runtime_error);
  std::vector<double> good = spread(1000 * ps, 10 * ps, 100);
  EXPECT_THROW(jiwear::compare_sigma("q", good, 1e-9, -1e-12, 20.0, 0.5e-12, 2.5e-12), std::runtime_error);
}

}  // namespace

namespace {

// One state, one group of two fingers with width shares 1/4 and 3/4, a constant slope and no curvature.
jiwear::CellResult one_group_cell(double slope, double curvature) {
  jiwear::CellResult cell{};
  cell.cell = "sigma_case";
  cell.vdd = 1.8;
  cell.slews_s = {10e-12, 100e-12};
  cell.loads_f = {1e-15, 10e-15};
  cell.sensitivity_slews = {0, 1};
  cell.sensitivity_loads = {0, 1};
  jiwear::GroupInfo group{};
  group.name = "X1+X2";
  group.devices = {"X1", "X2"};
  group.weights = {1.0, 3.0};
  group.vth_v = 0.7;
  cell.groups = {group};
  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  jiwear::StateTables state{};
  jiwear::Sensitivity response{};
  for (int q = 0; q < jiwear::quantity_count; ++q) {
    state.fresh[q] = {{50e-12, 60e-12}, {70e-12, 80e-12}};
    response.linear[q] = {{slope, slope}, {slope, slope}};
    response.quadratic[q] = {{curvature, curvature}, {curvature, curvature}};
  }
  state.groups = {response};
  arc.states = {state};
  cell.arcs = {arc};
  return cell;
}

TEST(SigmaArc, FirstOrderSumAgainstAHandCalculation) {
  // slope 1e-10 s/V; X1 takes 1/4 of it with 10 mV, X2 3/4 with 20 mV:
  // sigma = 1e-10 * sqrt((0.25 * 0.01)^2 + (0.75 * 0.02)^2) = 1e-10 * 0.0152069 = 1.52069 ps
  jiwear::CellResult cell = one_group_cell(1e-10, 0.0);
  auto sigma = jiwear::sigma_arc(cell, cell.arcs[0], 50e-12, 5e-15, {0.0}, {{"X1", 0.010}, {"X2", 0.020}});
  std::cout << "  sigma " << sigma[jiwear::delay_rise] / ps << " ps" << std::endl;
  EXPECT_NEAR(sigma[jiwear::delay_rise], 1.520690633e-12, 1e-18);

  // with curvature 1e-9 s/V^2 at a group shift of 50 mV the slope is 1e-10 + 2e-9 * 0.05 = 2e-10: twice the sigma
  jiwear::CellResult curved = one_group_cell(1e-10, 1e-9);
  auto doubled = jiwear::sigma_arc(curved, curved.arcs[0], 50e-12, 5e-15, {0.05}, {{"X1", 0.010}, {"X2", 0.020}});
  EXPECT_NEAR(doubled[jiwear::delay_fall], 2 * 1.520690633e-12, 1e-18);
}

TEST(SigmaArc, MissingOrUnknownOrGarbledDeviceSigmaFails) {
  jiwear::CellResult cell = one_group_cell(1e-10, 0.0);
  EXPECT_THROW(jiwear::sigma_arc(cell, cell.arcs[0], 50e-12, 5e-15, {0.0}, {{"X1", 0.010}}), std::runtime_error);
  EXPECT_THROW(jiwear::sigma_arc(cell, cell.arcs[0], 50e-12, 5e-15, {0.0}, {{"X1", 0.01}, {"X2", 0.02}, {"X9", 0.01}}),
               std::runtime_error);
  EXPECT_THROW(jiwear::sigma_arc(cell, cell.arcs[0], 50e-12, 5e-15, {0.0}, {{"X1", -0.01}, {"X2", 0.02}}),
               std::runtime_error);
  EXPECT_THROW(jiwear::sigma_arc(cell, cell.arcs[0], 101e-12, 5e-15, {0.0}, {{"X1", 0.01}, {"X2", 0.02}}),
               std::runtime_error);
}

}  // namespace

namespace {

namespace fs = std::filesystem;
using jiwear::testing::any_failure_of;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kNand3 = "sky130_fd_sc_hd__nand3_2";

// Reference tables of the DF-and-time check

class ReferenceShiftsTest : public jiwear::testing::FolderTest {
 protected:
  ReferenceShiftsTest() : FolderTest("jiwear_reference_shifts_") {}

  jiwear::Subcircuit nand3() {
    return jiwear::read_subcircuit(kRoot + "/tests/fixtures/netlist/" + kNand3 + ".extracted.spice", kNand3,
                                   {{"sky130_fd_pr__nfet_01v8", jiwear::DeviceType::nmos},
                                    {"sky130_fd_pr__pfet_01v8_hvt", jiwear::DeviceType::pmos}},
                                   jiwear::LengthUnit::micrometre);
  }

  // a table as reference_shifts.py writes it, every transistor at 10 mV but the ones left out
  std::string table(const std::string& name, double duty, const std::vector<std::string>& left_out = {},
                    const std::vector<std::string>& extra = {}, const std::string& cell = kNand3) {
    nlohmann::json rows = nlohmann::json::array();
    for (const auto& device : nand3().transistors)
      if (std::find(left_out.begin(), left_out.end(), device.name) == left_out.end())
        rows.push_back({{"name", device.name}, {"mu_b_mv", 10.0}});
    for (const auto& name : extra) rows.push_back({{"name", name}, {"mu_b_mv", 10.0}});
    fs::path path = folder / name;
    std::ofstream(path) << nlohmann::json{{"cell", cell}, {"duty", duty}, {"time_s", 1e8}, {"transistors", rows}};
    return path.string();
  }
};

TEST_F(ReferenceShiftsTest, CompleteTablesAreRead) {
  auto references = jiwear::read_reference_shifts({{0.0, table("df0.json", 0.0)}, {1.0, table("df1.json", 1.0)}},
                                                  kNand3, 1e8);
  ASSERT_EQ(references.size(), 2u);
  EXPECT_EQ(references.at(1.0).size(), 12u);
  EXPECT_NEAR(references.at(0.0).at("X5"), 0.010, 1e-15);
  EXPECT_NO_THROW(jiwear::check_reference_coverage(nand3(), references));
}

TEST_F(ReferenceShiftsTest, TableMissingATransistorIsRefused) {
  auto references = jiwear::read_reference_shifts({{0.5, table("missing.json", 0.5, {"X7"})}}, kNand3, 1e8);
  std::string message = failure_of([&] { jiwear::check_reference_coverage(nand3(), references); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "missing X7");
  expect_contains(message, "DF 0.5");
}

TEST_F(ReferenceShiftsTest, TableWithAnUnknownTransistorIsRefused) {
  auto references = jiwear::read_reference_shifts({{0.5, table("extra.json", 0.5, {}, {"X99"})}}, kNand3, 1e8);
  std::string message = failure_of([&] { jiwear::check_reference_coverage(nand3(), references); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "unknown X99");
}

TEST_F(ReferenceShiftsTest, DutyGivenTwiceIsRefused) {
  std::string first = table("first.json", 0.5), second = table("second.json", 0.5);
  std::string message = failure_of([&] { jiwear::read_reference_shifts({{0.5, first}, {0.5, second}}, kNand3, 1e8); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "given twice");
}

TEST_F(ReferenceShiftsTest, TableOfAnotherCellDutyOrTimeOrGarbledIsRefused) {
  std::string other_cell = table("other_cell.json", 0.5, {}, {}, "sky130_fd_sc_hd__o21ai_1");
  expect_contains(failure_of([&] { jiwear::read_reference_shifts({{0.5, other_cell}}, kNand3, 1e8); }), "is not of");
  std::string other_duty = table("other_duty.json", 0.4);
  expect_contains(failure_of([&] { jiwear::read_reference_shifts({{0.5, other_duty}}, kNand3, 1e8); }), "DF 0.4");
  std::string right = table("right.json", 0.5);
  expect_contains(failure_of([&] { jiwear::read_reference_shifts({{0.5, right}}, kNand3, 1e5); }), "1e+08 s");
  std::string twice = table("twice.json", 0.5, {}, {"X3"});
  expect_contains(failure_of([&] { jiwear::read_reference_shifts({{0.5, twice}}, kNand3, 1e8); }), "X3 twice");

  fs::path garbled = folder / "garbled.json";
  std::ofstream(garbled) << "{\"cell\": \"" << kNand3 << "\", \"duty\": 0.5, \"time_s\": 1e8, \"transistors\": [{\"name\"";
  expect_contains(failure_of([&] { jiwear::read_reference_shifts({{0.5, garbled.string()}}, kNand3, 1e8); }),
                  "does not parse");
  expect_contains(failure_of([&] { jiwear::read_reference_shifts({{0.5, (folder / "absent.json").string()}}, kNand3,
                                                                 1e8); }),
                  "absent.json");
}

// Rows of the unseen-point and DF-and-time checks, from a hand-made model and given ngspice values

// One state, one group of two fingers X1 and X2, on a 3 by 3 grid whose tables differ at every corner:
//   slews 10, 100, 500 ps; loads 1, 10, 50 fF
//   fresh (ps)           slope (ps/V)
//    20   50  150         10   30   80
//    40   80  190         20   50  120
//    90  140  260         40   90  200
// The same tables serve all four quantities. Both fingers at 0.1 V give a group shift of 0.1 V.
jiwear::CellResult corner_cell() {
  jiwear::CellResult cell{};
  cell.cell = "corner_case";
  cell.vdd = 1.8;
  cell.slews_s = {10 * ps, 100 * ps, 500 * ps};
  cell.loads_f = {1e-15, 10e-15, 50e-15};
  cell.sensitivity_slews = {0, 1, 2};
  cell.sensitivity_loads = {0, 1, 2};
  jiwear::GroupInfo group{};
  group.name = "X1+X2";
  group.devices = {"X1", "X2"};
  group.weights = {1.0, 3.0};
  group.vth_v = 0.7;
  cell.groups = {group};
  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  jiwear::StateTables state{};
  jiwear::Sensitivity response{};
  for (int q = 0; q < jiwear::quantity_count; ++q) {
    state.fresh[q] = {{20 * ps, 50 * ps, 150 * ps}, {40 * ps, 80 * ps, 190 * ps}, {90 * ps, 140 * ps, 260 * ps}};
    response.linear[q] = {{10 * ps, 30 * ps, 80 * ps}, {20 * ps, 50 * ps, 120 * ps}, {40 * ps, 90 * ps, 200 * ps}};
    response.quadratic[q] = jiwear::Table(3, std::vector<double>(3, 0.0));
  }
  state.groups = {response};
  arc.states = {state};
  cell.arcs = {arc};
  return cell;
}

const std::map<std::string, double> kShifts{{"X1", 0.1}, {"X2", 0.1}};

// The point between grid points is at 0.35 of the last slew interval and 0.7 of the last load interval, 240 ps and
// 38 fF, where the corner weights are 0.195 (100 ps, 10 fF), 0.105 (500 ps, 10 fF), 0.455 (100 ps, 50 fF) and 0.245
// (500 ps, 50 fF):
//   fresh 0.195 x 80 + 0.105 x 140 + 0.455 x 190 + 0.245 x 260 = 180.45 ps
//   shift 0.1 V x (0.195 x 50 + 0.105 x 90 + 0.455 x 120 + 0.245 x 200) ps/V = 12.28 ps
constexpr double kBetweenFresh = 180.45 * ps, kBetweenShift = 12.28 * ps;
// At the largest slew and load: fresh 260 ps, shift 0.1 V x 200 ps/V = 20 ps.
constexpr double kLargestFresh = 260 * ps, kLargestShift = 20 * ps;

jiwear::PointResult same_everywhere(double value) { return {value, value, value, value, 0.0, 0.0}; }

TEST(PointRows, BetweenGridPointsAgainstAHandCalculation) {
  jiwear::CellResult cell = corner_cell();
  auto points = jiwear::duty_time_points(cell);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_NEAR(points[0].slew_s, 500 * ps, 1e-24);
  EXPECT_NEAR(points[0].load_f, 50e-15, 1e-27);
  EXPECT_NEAR(points[1].slew_s, 240 * ps, 1e-24);
  EXPECT_NEAR(points[1].load_f, 38e-15, 1e-27);
  auto rows = jiwear::point_rows(cell, cell.arcs[0], points[1].slew_s, points[1].load_f, kShifts,
                                 same_everywhere(kBetweenFresh), same_everywhere(kBetweenFresh + kBetweenShift), "p",
                                 Bounds{});
  ASSERT_EQ(rows.size(), 4u);
  for (const auto& row : rows) {
    std::cout << "  " << row.quantity << ": model fresh " << row.fresh_model_s / ps << " ps, aged "
              << row.aged_model_s / ps << " ps" << std::endl;
    EXPECT_NEAR(row.fresh_model_s, kBetweenFresh, 1e-18);
    EXPECT_NEAR(row.aged_model_s - row.fresh_model_s, kBetweenShift, 1e-18);
    EXPECT_TRUE(row.judged_shift && row.pass);
    EXPECT_EQ(row.cell, "corner_case");
    EXPECT_EQ(row.label, "p");
  }
}

// ngspice values whose aged-minus-fresh change is the given one, fresh as the model's
std::pair<jiwear::PointResult, jiwear::PointResult> spice_with_shift(double fresh, double shift) {
  return {same_everywhere(fresh), same_everywhere(fresh + shift)};
}

TEST(PointRows, SlewShiftJustInsideAndPastTenPercent) {
  // the model's shift M = 12.28 ps passes against an ngspice shift S while |M - S| <= 0.1 S: from M / 1.1 to M / 0.9
  jiwear::CellResult cell = corner_cell();
  auto between = jiwear::duty_time_points(cell)[1];
  struct Case {
    double spice_shift;
    bool pass;
  };
  for (const Case& c : {Case{kBetweenShift / 1.1 + 0.01 * ps, true}, Case{kBetweenShift / 1.1 - 0.01 * ps, false},
                        Case{kBetweenShift / 0.9 - 0.01 * ps, true}, Case{kBetweenShift / 0.9 + 0.01 * ps, false}}) {
    auto [fresh, aged] = spice_with_shift(kBetweenFresh, c.spice_shift);
    auto rows = jiwear::point_rows(cell, cell.arcs[0], between.slew_s, between.load_f, kShifts, fresh, aged, "p",
                                   Bounds{});
    for (int q : {jiwear::transition_rise, jiwear::transition_fall, jiwear::delay_rise}) {
      const auto& row = rows[q];
      std::cout << "  " << row.quantity << " ngspice shift " << c.spice_shift / ps << " ps: error "
                << row.shift_error_s / ps << " ps of " << row.shift_bound_s / ps << ", "
                << (row.pass ? "PASS" : "FAIL") << std::endl;
      EXPECT_TRUE(row.judged_shift);
      EXPECT_TRUE(row.value_error_s <= row.value_bound_s);
      EXPECT_EQ(row.pass, c.pass) << row.quantity << " " << c.spice_shift / ps;
    }
  }
}

// The DF-and-time rows of the corner cell at DF 0.5, with ngspice as given at each point
std::vector<jiwear::Comparison> duty_time_case(const jiwear::CellResult& cell, double between_shift,
                                               double largest_shift,
                                               const std::map<std::string, double>& shifts = kShifts) {
  auto points = jiwear::duty_time_points(cell);
  std::vector<jiwear::DutyTimeRuns> runs;
  runs.push_back({points[0], same_everywhere(kLargestFresh), {{0.5, same_everywhere(kLargestFresh + largest_shift)}}});
  runs.push_back({points[1], same_everywhere(kBetweenFresh), {{0.5, same_everywhere(kBetweenFresh + between_shift)}}});
  return jiwear::duty_time_rows(cell, cell.arcs[0], {{0.5, shifts}}, runs, 1e8, Bounds{});
}

TEST(DutyTimeRows, LabelsAndPointsOfBothPoints) {
  jiwear::CellResult cell = corner_cell();
  auto rows = duty_time_case(cell, kBetweenShift, kLargestShift);
  ASSERT_EQ(rows.size(), 8u);
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(rows[k].label, "DF 0.5 after 1e+08 s");
    EXPECT_EQ(rows[k + 4].label, "DF 0.5 after 1e+08 s, between grid points");
    EXPECT_NEAR(rows[k].slew_s, 500 * ps, 1e-24);
    EXPECT_NEAR(rows[k + 4].load_f, 38e-15, 1e-27);
    EXPECT_NEAR(rows[k].aged_model_s - rows[k].fresh_model_s, kLargestShift, 1e-18);
    EXPECT_TRUE(rows[k].pass && rows[k + 4].pass);
  }
  EXPECT_NO_THROW(jiwear::check_duty_time_judged(rows, Bounds{}));
}

TEST(DutyTimeRows, SlewShiftJustInsideAndPastTenPercent) {
  jiwear::CellResult cell = corner_cell();
  for (double sign : {1.0, -1.0}) {
    // ngspice's shift S against the model's 12.28 ps: the bound 0.1 S is met from S = 12.28 / 1.1 to 12.28 / 0.9 ps
    double limit = kBetweenShift / (1.0 - sign * 0.1);
    double inside = limit - sign * 0.01 * ps, past = limit + sign * 0.01 * ps;
    auto good = duty_time_case(cell, inside, kLargestShift);
    auto bad = duty_time_case(cell, past, kLargestShift);
    for (int q : {jiwear::transition_rise, jiwear::transition_fall}) {
      std::cout << "  " << bad[4 + q].quantity << ": error " << good[4 + q].shift_error_s / ps << " ps of "
                << good[4 + q].shift_bound_s / ps << ", then " << bad[4 + q].shift_error_s / ps << " ps of "
                << bad[4 + q].shift_bound_s / ps << std::endl;
      EXPECT_TRUE(good[4 + q].judged_shift && good[4 + q].pass);
      EXPECT_TRUE(bad[4 + q].judged_shift);
      EXPECT_FALSE(bad[4 + q].pass);
      EXPECT_TRUE(bad[q].pass);  // the largest slew and load is untouched
    }
  }
}

TEST(DutyTimeRows, ShiftOfThreePicosecondsIsJudged) {
  // 0.015 V gives 3 ps at the largest slew and load, where the 0.5 ps floor is the bound
  jiwear::CellResult cell = corner_cell();
  std::map<std::string, double> small{{"X1", 0.015}, {"X2", 0.015}};
  double between = 0.015 * 122.8 * ps;  // 1.842 ps
  auto inside = duty_time_case(cell, between, 3.49 * ps, small);
  auto past = duty_time_case(cell, between, 3.51 * ps, small);
  for (int q = 0; q < jiwear::quantity_count; ++q) {
    EXPECT_NEAR(inside[q].aged_model_s - inside[q].fresh_model_s, 3 * ps, 1e-18);
    EXPECT_NEAR(inside[q].shift_bound_s, 0.5 * ps, 1e-18);
    EXPECT_TRUE(inside[q].judged_shift && inside[q].pass) << q;
    EXPECT_TRUE(past[q].judged_shift) << q;
    EXPECT_FALSE(past[q].pass) << q;
    EXPECT_TRUE(past[q].value_error_s <= past[q].value_bound_s) << q;
  }
  // no ngspice shift reaches 5 ps, where 10% passes the floor: nothing is judged by its percentage
  std::string message = failure_of([&] { jiwear::check_duty_time_judged(inside, Bounds{}); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "corner_case A to Y");
  EXPECT_NO_THROW(jiwear::check_duty_time_judged(duty_time_case(cell, between, 5.01 * ps, small), Bounds{}));
  EXPECT_THROW(jiwear::check_duty_time_judged(duty_time_case(cell, between, 4.99 * ps, small), Bounds{}),
               std::runtime_error);
}

TEST(DutyTimeRows, OneCornerChangedFailsTheBetweenPoint) {
  // A slope corner moved by 200 ps/V moves the between point's shift by 0.1 V x 200 ps/V x its weight, at least
  // 2.1 ps against a bound of 1.228 ps; a fresh corner moved by 100 ps moves its value by at least 10.5 ps against
  // 5% of 192.73 ps, 9.64 ps. Only the corner at 500 ps and 50 fF moves the largest slew and load.
  for (bool slope : {true, false})
    for (std::size_t i : {1u, 2u})
      for (std::size_t j : {1u, 2u}) {
        jiwear::CellResult cell = corner_cell();
        for (int q = 0; q < jiwear::quantity_count; ++q) {
          auto& state = cell.arcs[0].states[0];
          if (slope) state.groups[0].linear[q][i][j] += 200 * ps;
          else state.fresh[q][i][j] += 100 * ps;
        }
        auto rows = duty_time_case(cell, kBetweenShift, kLargestShift);
        for (int q = 0; q < jiwear::quantity_count; ++q) {
          SCOPED_TRACE(std::string(slope ? "slope" : "fresh") + " corner " + std::to_string(i) + "," +
                       std::to_string(j) + " " + rows[4 + q].quantity);
          EXPECT_FALSE(rows[4 + q].pass);
          EXPECT_EQ(rows[q].pass, !(i == 2 && j == 2));
        }
      }
  // a corner outside the last interval moves neither point
  jiwear::CellResult cell = corner_cell();
  for (int q = 0; q < jiwear::quantity_count; ++q) cell.arcs[0].states[0].groups[0].linear[q][0][0] += 200 * ps;
  for (const auto& row : duty_time_case(cell, kBetweenShift, kLargestShift)) EXPECT_TRUE(row.pass) << row.label;
}

TEST(DutyTimeRows, RunsAtOtherDutiesOrGarbledValuesOrShortAxesFail) {
  jiwear::CellResult cell = corner_cell();
  auto points = jiwear::duty_time_points(cell);
  std::vector<jiwear::DutyTimeRuns> runs{{points[1], same_everywhere(kBetweenFresh),
                                          {{1.0, same_everywhere(kBetweenFresh + kBetweenShift)}}}};
  std::string message =
      failure_of([&] { jiwear::duty_time_rows(cell, cell.arcs[0], {{0.5, kShifts}}, runs, 1e8, Bounds{}); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "between grid points are at other DFs");
  runs[0].aged = {{0.5, same_everywhere(0.0 / 0.0)}};
  EXPECT_THROW(jiwear::duty_time_rows(cell, cell.arcs[0], {{0.5, kShifts}}, runs, 1e8, Bounds{}), std::runtime_error);
  runs[0].aged = {{0.5, same_everywhere(kBetweenFresh)}};
  EXPECT_THROW(jiwear::duty_time_rows(cell, cell.arcs[0], {{0.5, {{"X1", 0.1}}}}, runs, 1e8, Bounds{}),
               std::runtime_error);
  cell.loads_f = {1e-15};
  EXPECT_THROW(jiwear::duty_time_points(cell), std::runtime_error);
}

// Monte Carlo seeds and the standard error of the sample sigma

TEST(ArcSeed, FollowsTheArcAndTheBaseAlone) {
  // published FNV-1a and splitmix64 values
  EXPECT_EQ(jiwear::fnv1a64(""), 0xcbf29ce484222325ULL);
  EXPECT_EQ(jiwear::fnv1a64("a"), 0xaf63dc4c8601ec8cULL);
  EXPECT_EQ(jiwear::splitmix64(0), 0xe220a8397b1dcdafULL);
  // the seeds of make checks, from an independent implementation
  EXPECT_EQ(jiwear::arc_seed(20261219, kNand3, "A", "Y"), 10291277624913421849ULL);
  EXPECT_EQ(jiwear::arc_seed(20261219, "sky130_fd_sc_hd__o21ai_1", "A1", "Y"), 16851077443547428430ULL);

  std::uint64_t seed = jiwear::arc_seed(20261219, kNand3, "A", "Y");
  EXPECT_EQ(jiwear::arc_seed(20261219, kNand3, "A", "Y"), seed);
  EXPECT_NE(jiwear::arc_seed(20261219, kNand3, "B", "Y"), seed);
  EXPECT_NE(jiwear::arc_seed(20261219, "sky130_fd_sc_hd__o21ai_1", "A1", "Y"), seed);
  EXPECT_NE(jiwear::arc_seed(20261220, kNand3, "A", "Y"), seed);
  // the separator keeps the parts apart
  EXPECT_NE(jiwear::arc_seed(1, "c", "AB", "Y"), jiwear::arc_seed(1, "cA", "B", "Y"));

  // a state of a non-unate arc hashes "cell:related:output:when", and a unate arc keeps its seed
  EXPECT_EQ(jiwear::arc_seed(20261219, kNand3, "A", "Y", ""), seed);
  EXPECT_EQ(jiwear::arc_seed(7, "m", "S", "Y", "!A0&A1"), jiwear::splitmix64(7 ^ jiwear::fnv1a64("m:S:Y:!A0&A1")));
  EXPECT_NE(jiwear::arc_seed(7, "m", "S", "Y", "!A0&A1"), jiwear::arc_seed(7, "m", "S", "Y", "A0&!A1"));
}

TEST(NamedArcs, ParsedWithAndWithoutAState) {
  jiwear::NamedArc unate = jiwear::parse_named_arc("A:Y");
  EXPECT_EQ(unate.related, "A");
  EXPECT_EQ(unate.output, "Y");
  EXPECT_EQ(unate.when, "");
  jiwear::NamedArc state = jiwear::parse_named_arc("S:Y:!A0&A1");
  EXPECT_EQ(state.related, "S");
  EXPECT_EQ(state.when, "!A0&A1");
  for (const char* garbled : {"A", "A:", ":Y", "A:Y:", "S:Y:!A0:A1", ""}) {
    SCOPED_TRACE(garbled);
    EXPECT_THROW(jiwear::parse_named_arc(garbled), std::invalid_argument);
  }
}

TEST(NamedArcs, FoundByPinsAndState) {
  jiwear::CellResult model;
  model.cell = "mux";
  for (const char* when : {"!A0&A1", "A0&!A1"}) {
    jiwear::ArcResult arc;
    arc.related = "S";
    arc.output = "Y";
    arc.when = when;
    model.arcs.push_back(arc);
  }
  jiwear::ArcResult unate;
  unate.related = "A0";
  unate.output = "Y";
  model.arcs.push_back(unate);

  EXPECT_EQ(&jiwear::find_arc(model, {"S", "Y", "A0&!A1"}), &model.arcs[1]);
  EXPECT_EQ(&jiwear::find_arc(model, {"S", "Y", "!A0&A1"}), &model.arcs[0]);
  EXPECT_EQ(&jiwear::find_arc(model, {"A0", "Y", ""}), &model.arcs[2]);
  std::string no_state = any_failure_of([&] { jiwear::find_arc(model, {"S", "Y", ""}); });
  std::cout << "  " << no_state << std::endl;
  EXPECT_NE(no_state.find("whose states of that pin pair are !A0&A1, A0&!A1"), std::string::npos);

  // an unknown state or pin is a usage error
  for (const jiwear::NamedArc& named : {jiwear::NamedArc{"S", "Y", "A0&A1"}, jiwear::NamedArc{"A0", "Y", "S"},
                                        jiwear::NamedArc{"A1", "Y", ""}}) {
    EXPECT_THROW(jiwear::find_arc(model, named), std::invalid_argument);
    std::cout << "  " << any_failure_of([&] { jiwear::find_arc(model, named); }) << std::endl;
  }
}

TEST(ArcSeed, TwoArcsWithOneSeedAreRefusedNamingBoth) {
  std::vector<jiwear::SeededArc> arcs{{kNand3, {"A", "Y"}, 7}, {"sky130_fd_sc_hd__o21ai_1", {"A1", "Y"}, 8}};
  EXPECT_NO_THROW(jiwear::check_distinct_seeds(arcs));
  arcs.push_back({"sky130_fd_sc_hd__o21ai_1", {"B1", "Y"}, 7});
  std::string message = failure_of([&] { jiwear::check_distinct_seeds(arcs); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "arc 1 (sky130_fd_sc_hd__nand3_2:A:Y)");
  expect_contains(message, "arc 3 (sky130_fd_sc_hd__o21ai_1:B1:Y)");
  expect_contains(message, "seed 7");

  // the same arc named twice
  std::uint64_t seed = jiwear::arc_seed(20261219, kNand3, "A", "Y");
  expect_contains(failure_of([&] { jiwear::check_distinct_seeds({{kNand3, {"A", "Y"}, seed}, {kNand3, {"A", "Y"}, seed}}); }),
                  "arc 2 (sky130_fd_sc_hd__nand3_2:A:Y)");
}

TEST(CompareSigma, StandardErrorOfTheSampleSigmaAgainstAHandCalculation) {
  // 3 1 4 1 5 9 2 6 5 3 ps: mean 3.9 ps, m2 = 5.49 ps^2, m4 = 85.4697 ps^4, s = sqrt(5.49 x 10 / 9) = 2.469818 ps,
  // SE = sqrt((85.4697 - 5.49^2) / 10) / (2 x 2.469818) = 2.352225 / 4.939636 = 0.476194 ps
  std::vector<double> samples;
  for (double value : {3, 1, 4, 1, 5, 9, 2, 6, 5, 3}) samples.push_back(value * ps);
  auto row = jiwear::compare_sigma("cell_rise", samples, 3.9 * ps, 2.5 * ps, 20.0, 0.5e-12, 0.0);
  std::cout << "  sigma " << row.sample_sigma_s / ps << " ps, standard error " << row.sample_sigma_se_s / ps << " ps"
            << std::endl;
  EXPECT_NEAR(row.sample_sigma_s, 2.4698178e-12, 1e-18);
  EXPECT_NEAR(row.sample_sigma_se_s, 0.4761939e-12, 1e-18);
  // a sample without spread has none
  EXPECT_EQ(jiwear::compare_sigma("q", std::vector<double>(10, 1e-9), 1e-9, 0.0, 20.0, 0.5e-12, 0.0).sample_sigma_se_s,
            0.0);
}

// Monte Carlo verdicts at their floors

TEST(CompareSigma, HalfPicosecondFloorJustInsideAndPast) {
  // sample sigma 1 ps: 20% is 0.2 ps, so 0.5 ps governs
  std::vector<double> samples = spread(500 * ps, 1 * ps, 100);
  for (auto [model_ps, pass] : std::vector<std::pair<double, bool>>{{1.49, true}, {1.51, false}, {0.51, true}, {0.49, false}}) {
    auto row = jiwear::compare_sigma("rise_transition", samples, 500 * ps, model_ps * ps, 20.0, 0.5e-12, 0.0);
    std::cout << "  model " << model_ps << " ps: bound " << row.bound_s / ps << " ps, " << (row.pass ? "PASS" : "FAIL")
              << std::endl;
    EXPECT_EQ(row.pass, pass) << model_ps;
  }
}

TEST(CompareSigma, DelaySigmaBelowItsFloorFails) {
  // the model matches the sample, but a delay sigma under 2.5 ps cannot show a factor of 2
  std::vector<double> samples = spread(100 * ps, 2.49 * ps, 100);
  auto below = jiwear::compare_sigma("cell_fall", samples, 100 * ps, 2.49 * ps, 20.0, 0.5e-12, 2.5e-12);
  auto at = jiwear::compare_sigma("cell_fall", samples, 100 * ps, 2.5 * ps, 20.0, 0.5e-12, 2.5e-12);
  EXPECT_FALSE(below.pass);
  EXPECT_TRUE(at.pass);

  // a slew has no such floor
  auto slew = jiwear::compare_sigma("fall_transition", samples, 100 * ps, 2.49 * ps, 20.0, 0.5e-12, 0.0);
  EXPECT_TRUE(slew.pass && slew.floor_met);
}

// Step check

TEST(JudgeStep, BoundJustInsideAndPastOnEveryQuantity) {
  jiwear::PointResult fine{100 * ps, 50 * ps, 80 * ps, 40 * ps, 0.0, 0.0};
  for (int q = 0; q < jiwear::quantity_count; ++q)
    for (double sign : {1.0, -1.0}) {
      jiwear::PointResult inside = fine, past = fine;
      double* inside_value[] = {&inside.delay_rise_s, &inside.transition_rise_s, &inside.delay_fall_s,
                                &inside.transition_fall_s};
      double* past_value[] = {&past.delay_rise_s, &past.transition_rise_s, &past.delay_fall_s, &past.transition_fall_s};
      *inside_value[q] += sign * 0.099 * ps;
      *past_value[q] += sign * 0.101 * ps;
      // in both orders of the two runs
      for (bool coarse_first : {true, false}) {
        auto good = coarse_first ? jiwear::judge_step(inside, fine, 0.1e-12) : jiwear::judge_step(fine, inside, 0.1e-12);
        auto bad = coarse_first ? jiwear::judge_step(past, fine, 0.1e-12) : jiwear::judge_step(fine, past, 0.1e-12);
        EXPECT_TRUE(good.pass) << q;
        EXPECT_FALSE(bad.pass) << q;
        EXPECT_NEAR(bad.largest_s, 0.101 * ps, 1e-18);
      }
    }
  auto worst = jiwear::judge_step({100 * ps, 50.05 * ps, 80.3 * ps, 40 * ps, 0, 0}, fine, 0.1e-12);
  EXPECT_EQ(worst.quantity, "cell_fall");
}

TEST(WorstStep, LargestDifferenceOverPointsInBothOrders) {
  jiwear::PointResult fine{100 * ps, 50 * ps, 80 * ps, 40 * ps, 0.0, 0.0};
  jiwear::PointResult small = fine, large = fine;
  small.delay_rise_s += 0.04 * ps;
  large.transition_fall_s -= 0.101 * ps;
  for (bool large_first : {true, false}) {
    SCOPED_TRACE(large_first ? "large first" : "small first");
    std::vector<jiwear::PointResult> coarse = large_first ? std::vector<jiwear::PointResult>{large, small}
                                                          : std::vector<jiwear::PointResult>{small, large};
    auto worst = jiwear::worst_step(coarse, {fine, fine}, 0.1e-12);
    EXPECT_EQ(worst.point, large_first ? 0u : 1u);
    EXPECT_EQ(worst.quantity, "fall_transition");
    EXPECT_NEAR(worst.largest_s, 0.101 * ps, 1e-18);
    EXPECT_FALSE(worst.pass);
  }
  EXPECT_TRUE(jiwear::worst_step({small}, {fine}, 0.1e-12).pass);
  EXPECT_THROW(jiwear::worst_step({small, large}, {fine}, 0.1e-12), std::runtime_error);
  EXPECT_THROW(jiwear::worst_step({}, {}, 0.1e-12), std::runtime_error);
}

TEST(JudgeStep, NonFiniteRunFails) {
  jiwear::PointResult fine{100 * ps, 50 * ps, 80 * ps, 40 * ps, 0.0, 0.0};
  jiwear::PointResult broken = fine;
  broken.transition_fall_s = 0.0 / 0.0;
  EXPECT_THROW(jiwear::judge_step(broken, fine, 0.1e-12), std::runtime_error);
}

}  // namespace
