// Table interpolation tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"

namespace {

using jiwear::interpolate;
using jiwear::Table;

// Slews 10, 20, 40 ps and loads 1, 2, 5 fF. No plane fits the corners of any cell, so the xy term matters.
const std::vector<double> kSlews{10e-12, 20e-12, 40e-12};
const std::vector<double> kLoads{1e-15, 2e-15, 5e-15};
const Table kTable{{1.0, 3.0, 8.0}, {2.0, 7.0, 11.0}, {5.0, 6.0, 20.0}};

using jiwear::testing::failure_of;

TEST(Interpolate, GridPointsReturnTableValues) {
  for (std::size_t i = 0; i < kSlews.size(); ++i)
    for (std::size_t j = 0; j < kLoads.size(); ++j)
      EXPECT_DOUBLE_EQ(interpolate(kSlews, kLoads, kTable, kSlews[i], kLoads[j]), kTable[i][j]) << i << ", " << j;
  std::cout << "  9 grid points" << std::endl;
}

TEST(Interpolate, FirstIntervalOfBothAxes) {
  // 12.5 ps: x = 0.25; 1.2 fF: y = 0.2
  // 0.75 * 0.8 * 1 + 0.25 * 0.8 * 2 + 0.75 * 0.2 * 3 + 0.25 * 0.2 * 7 = 0.6 + 0.4 + 0.45 + 0.35 = 1.8
  double value = interpolate(kSlews, kLoads, kTable, 12.5e-12, 1.2e-15);
  std::cout << "  12.5 ps, 1.2 fF: " << value << std::endl;
  EXPECT_NEAR(value, 1.8, 1e-12);
}

TEST(Interpolate, LastIntervalOfBothAxes) {
  // 35 ps: x = 15 / 20 = 0.75; 2.6 fF: y = 0.6 / 3 = 0.2
  // 0.25 * 0.8 * 7 + 0.75 * 0.8 * 6 + 0.25 * 0.2 * 11 + 0.75 * 0.2 * 20 = 1.4 + 3.6 + 0.55 + 3.0 = 8.55
  double value = interpolate(kSlews, kLoads, kTable, 35e-12, 2.6e-15);
  std::cout << "  35 ps, 2.6 fF: " << value << std::endl;
  EXPECT_NEAR(value, 8.55, 1e-12);
}

TEST(Interpolate, FirstSlewIntervalLastLoadInterval) {
  // 15 ps: x = 0.5; 4 fF: y = 2 / 3
  // 0.5 * (1/3) * 3 + 0.5 * (1/3) * 7 + 0.5 * (2/3) * 8 + 0.5 * (2/3) * 11 = 10 / 6 + 19 / 3 = 8
  double value = interpolate(kSlews, kLoads, kTable, 15e-12, 4e-15);
  std::cout << "  15 ps, 4 fF: " << value << std::endl;
  EXPECT_NEAR(value, 8.0, 1e-12);
}

TEST(Interpolate, LastSlewIntervalFirstLoadInterval) {
  // 25 ps: x = 0.25; 1.5 fF: y = 0.5
  // 0.75 * 0.5 * 2 + 0.25 * 0.5 * 5 + 0.75 * 0.5 * 7 + 0.25 * 0.5 * 6 = 0.75 + 0.625 + 2.625 + 0.75 = 4.75
  double value = interpolate(kSlews, kLoads, kTable, 25e-12, 1.5e-15);
  std::cout << "  25 ps, 1.5 fF: " << value << std::endl;
  EXPECT_NEAR(value, 4.75, 1e-12);
}

TEST(Interpolate, LastGridPointWorks) {
  EXPECT_DOUBLE_EQ(interpolate(kSlews, kLoads, kTable, 40e-12, 5e-15), 20.0);
  EXPECT_DOUBLE_EQ(interpolate(kSlews, kLoads, kTable, 40e-12, 1e-15), 5.0);
  EXPECT_DOUBLE_EQ(interpolate(kSlews, kLoads, kTable, 10e-12, 5e-15), 8.0);
}

TEST(Interpolate, JustPastEachEndThrows) {
  struct Outside {
    std::string name;
    double slew;
    double load;
    std::string range;
  };
  const double step = 1e-9;
  std::vector<Outside> cases{
      {"below first slew", 10e-12 * (1 - step), 2e-15, "outside 1e-11 .. 4e-11"},
      {"above last slew", 40e-12 * (1 + step), 2e-15, "outside 1e-11 .. 4e-11"},
      {"below first load", 20e-12, 1e-15 * (1 - step), "outside 1e-15 .. 5e-15"},
      {"above last load", 20e-12, 5e-15 * (1 + step), "outside 1e-15 .. 5e-15"},
  };
  for (const auto& outside : cases) {
    std::string message = failure_of([&] { interpolate(kSlews, kLoads, kTable, outside.slew, outside.load); });
    std::cout << "  " << outside.name << ": " << message << std::endl;
    EXPECT_NE(message.find(outside.range), std::string::npos) << outside.name << ": " << message;
  }
}

TEST(Interpolate, ShortAxisThrows) {
  std::cout << "  " << failure_of([] { interpolate({10e-12}, kLoads, {{1.0, 2.0, 3.0}}, 10e-12, 1e-15); })
            << std::endl;
  failure_of([] { interpolate(kSlews, {1e-15}, {{1.0}, {2.0}, {3.0}}, 10e-12, 1e-15); });
}

TEST(Interpolate, TableShapeMustMatchTheAxes) {
  std::cout << "  " << failure_of([] { interpolate(kSlews, kLoads, {{1.0, 2.0, 3.0}, {4.0, 5.0, 6.0}}, 10e-12, 1e-15); })
            << std::endl;
  std::cout << "  " << failure_of([] {
    interpolate(kSlews, kLoads, {{1.0, 2.0, 3.0}, {4.0, 5.0}, {7.0, 8.0, 9.0}}, 10e-12, 1e-15);
  }) << std::endl;
}

TEST(ThresholdsOf, PercentagesBecomeFractions) {
  jiwear::LibertyHeader header{};
  header.input_threshold_pct_rise = 50;
  header.input_threshold_pct_fall = 45;
  header.output_threshold_pct_rise = 55;
  header.output_threshold_pct_fall = 40;
  header.slew_lower_threshold_pct_rise = 20;
  header.slew_lower_threshold_pct_fall = 10;
  header.slew_upper_threshold_pct_rise = 80;
  header.slew_upper_threshold_pct_fall = 90;
  header.slew_derate_from_library = 0.6;
  jiwear::spice::Thresholds th = jiwear::thresholds_of(header);
  EXPECT_DOUBLE_EQ(th.input_rise, 0.50);
  EXPECT_DOUBLE_EQ(th.input_fall, 0.45);
  EXPECT_DOUBLE_EQ(th.output_rise, 0.55);
  EXPECT_DOUBLE_EQ(th.output_fall, 0.40);
  EXPECT_DOUBLE_EQ(th.slew_lower_rise, 0.20);
  EXPECT_DOUBLE_EQ(th.slew_lower_fall, 0.10);
  EXPECT_DOUBLE_EQ(th.slew_upper_rise, 0.80);
  EXPECT_DOUBLE_EQ(th.slew_upper_fall, 0.90);
  EXPECT_DOUBLE_EQ(th.slew_derate, 0.6);
  std::cout << "  derate " << th.slew_derate << std::endl;
}

}  // namespace
