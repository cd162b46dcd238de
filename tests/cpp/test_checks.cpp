// Accuracy-check bounds
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <vector>
#include <iostream>
#include <stdexcept>

#include "jiwear/checks.hpp"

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
