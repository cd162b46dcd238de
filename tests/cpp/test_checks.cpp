// Accuracy-check bounds
#include <gtest/gtest.h>

#include <algorithm>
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
