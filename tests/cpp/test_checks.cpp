// Accuracy-check bounds
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <cmath>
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

// DF-and-time verdicts

TEST(JudgeDutyTime, ShiftBoundJustInsideAndPast) {
  // ngspice shift 20 ps: bound 2 ps, with the model high and low
  for (double sign : {1.0, -1.0}) {
    auto inside = jiwear::judge_duty_time("cell_fall", 1000 * ps, 1000 * ps, (1020 + sign * 1.99) * ps, 1020 * ps, Bounds{});
    auto past = jiwear::judge_duty_time("cell_fall", 1000 * ps, 1000 * ps, (1020 + sign * 2.01) * ps, 1020 * ps, Bounds{});
    EXPECT_TRUE(inside.judged_shift && inside.pass);
    EXPECT_TRUE(past.judged_shift);
    EXPECT_FALSE(past.pass);
  }

  // ngspice shift 5.2 ps: 10% is 0.52 ps, just above the 0.5 ps floor
  auto inside = jiwear::judge_duty_time("cell_rise", 1000 * ps, 1000 * ps, 1005.71 * ps, 1005.2 * ps, Bounds{});
  auto past = jiwear::judge_duty_time("cell_rise", 1000 * ps, 1000 * ps, 1005.73 * ps, 1005.2 * ps, Bounds{});
  std::cout << "  5.2 ps shift: bound " << inside.shift_bound_s / ps << " ps" << std::endl;
  EXPECT_NEAR(inside.shift_bound_s, 0.52 * ps, 1e-18);
  EXPECT_TRUE(inside.pass);
  EXPECT_FALSE(past.pass);
}

TEST(JudgeDutyTime, ShiftsOfFivePicosecondsOrLessAreNotJudged) {
  // both shifts at most 5 ps: the shift is reported, only the value is judged
  auto small = jiwear::judge_duty_time("cell_rise", 1000 * ps, 1000 * ps, 1004.9 * ps, 1001 * ps, Bounds{});
  EXPECT_FALSE(small.judged_shift);
  EXPECT_TRUE(small.pass);

  // either one past 5 ps is judged, in both orders
  auto model_large = jiwear::judge_duty_time("cell_rise", 1000 * ps, 1000 * ps, 1006 * ps, 1001 * ps, Bounds{});
  auto spice_large = jiwear::judge_duty_time("cell_rise", 1000 * ps, 1000 * ps, 1001 * ps, 1006 * ps, Bounds{});
  EXPECT_TRUE(model_large.judged_shift && spice_large.judged_shift);
  EXPECT_FALSE(model_large.pass);
  EXPECT_FALSE(spice_large.pass);

  // a slew is held to the value bound alone
  auto slew = jiwear::judge_duty_time("fall_transition", 1000 * ps, 1000 * ps, 1030 * ps, 1010 * ps, Bounds{});
  EXPECT_FALSE(slew.judged_shift);
  EXPECT_TRUE(slew.pass);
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
