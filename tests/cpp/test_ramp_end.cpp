// Ramp-end knot tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <iostream>
#include <map>
#include <set>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/checks.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/ramp_end.hpp"
#include "../../src/arc/runs.hpp"

namespace {

using jiwear::RampKnot;
using jiwear::RampResponse;
using jiwear::RampRow;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

// Slews 10, 20, 40 ps and loads 1, 2, 5 fF. The rows hold different knot counts, and no two knots share a value.
const std::vector<double> kSlews{10e-12, 20e-12, 40e-12};
const std::vector<double> kLoads{1e-15, 2e-15, 5e-15};

RampResponse response() {
  RampResponse out;
  out.group = 1;
  out.quantity = 3;
  out.rows.resize(3);
  // row 0: grid knots only
  out.rows[0].knots = {{1e-15, -0.05, 1.0, 10.0}, {2e-15, 0.05, 2.0, 20.0}, {5e-15, 0.50, 4.0, 40.0}};
  // row 1: one knot between grid loads
  out.rows[1].knots = {{1e-15, -0.10, 3.0, 30.0}, {1.5e-15, -0.04, 7.0, 70.0}, {2e-15, 0.00, 5.0, 50.0},
                       {5e-15, 0.30, 6.0, 60.0}};
  // row 2: two knots inside and one past the last load
  out.rows[2].knots = {{1e-15, -0.30, 8.0, 80.0},  {1.4e-15, -0.20, 12.0, 120.0}, {2e-15, -0.10, 9.0, 90.0},
                       {3e-15, -0.06, 15.0, 150.0}, {5e-15, -0.02, 11.0, 110.0},  {8e-15, 0.02, 13.0, 130.0}};
  return out;
}

TEST(RampEnd, MarginInVoltsOfTheRamp) {
  // 60 ps after the end of a ramp of 1.25 x 400 ps = 500 ps at 1.8 V: 1.8 * 60 / 500 = 0.216 V
  double margin = jiwear::ramp_margin_v(60e-12, 1.8, 400e-12, 1.25);
  std::cout << "  margin " << margin << " V" << std::endl;
  EXPECT_NEAR(margin, 0.216, 1e-12);
  EXPECT_NEAR(jiwear::ramp_margin_v(-60e-12, 1.8, 400e-12, 1.25), -0.216, 1e-12);
  expect_contains(failure_of([] { jiwear::ramp_margin_v(1e-12, 1.8, 0.0, 1.25); }), "not positive");
}

TEST(RampEnd, BitEqualAtEveryKnot) {
  RampResponse r = response();
  for (std::size_t i = 0; i < r.rows.size(); ++i)
    for (const auto& knot : r.rows[i].knots) {
      if (knot.load_f > kLoads.back()) continue;  // past the axis: simulated, never queried
      std::size_t row = std::min<std::size_t>(i, 1);
      double fraction = i == 2 ? 1.0 : 0.0;
      auto [linear, quadratic] = jiwear::ramp_coefficients(r, row, fraction, knot.load_f, knot.margin_v);
      EXPECT_EQ(linear, knot.linear) << i << " " << knot.load_f;
      EXPECT_EQ(quadratic, knot.quadratic) << i << " " << knot.load_f;
    }
}

TEST(RampEnd, OffTheKnotsInMarginAndSlew) {
  RampResponse r = response();
  // slew 15 ps: rows 0 and 1, fraction 0.5; margin 0 V at 1.6 fF, inside the corner band
  // row 0 reaches 0 between -0.05 and 0.05: a = 1.5, b = 15
  // row 1 holds 0 at its knot at 2 fF: a = 5, b = 50
  // a = 0.5 * 1.5 + 0.5 * 5 = 3.25, b = 32.5
  auto [linear, quadratic] = jiwear::ramp_coefficients(r, 0, 0.5, 1.6e-15, 0.0);
  std::cout << "  15 ps, 0 V: a " << linear << ", b " << quadratic << std::endl;
  EXPECT_NEAR(linear, 3.25, 1e-12);
  EXPECT_NEAR(quadratic, 32.5, 1e-12);
}

TEST(RampEnd, MarginReadingBlendsIntoLoadReadingAwayFromTheCorners) {
  // 1 from -160 mV to 0 mV, 0 from 40 mV past either end, linear between
  EXPECT_EQ(jiwear::margin_weight(-0.160), 1.0);
  EXPECT_EQ(jiwear::margin_weight(0.0), 1.0);
  EXPECT_NEAR(jiwear::margin_weight(0.010), 0.75, 1e-12);
  EXPECT_NEAR(jiwear::margin_weight(-0.190), 0.25, 1e-12);
  EXPECT_EQ(jiwear::margin_weight(0.040), 0.0);
  EXPECT_EQ(jiwear::margin_weight(-0.201), 0.0);

  // row 1 at 0.02 V and 1.25 fF: by margin between 0 and 0.3 V, fraction 1/15, a = 5 + 1/15 = 5.0667; by load
  // between 1 and 1.5 fF, a = 5; weight 0.5, so a = 5.0333 and b = 50.333
  RampResponse r = response();
  auto [linear, quadratic] = jiwear::row_coefficients(r.rows[1], 1.25e-15, 0.02);
  std::cout << "  blend: a " << linear << ", b " << quadratic << std::endl;
  EXPECT_NEAR(linear, 5.0 + 1.0 / 30.0, 1e-12);
  EXPECT_NEAR(quadratic, 50.0 + 10.0 / 30.0, 1e-12);
}

TEST(RampEnd, AboveTheCornerMarginIsReadOnlyWhereBothRowsHoldIt) {
  RampResponse r = response();
  // 0.1 V at 3 fF, slew fraction 0.5: both rows hold 0.1 V, so the span reaches 0.2 V and both are read in margin
  // row 0 between 0.05 V (a 2) and 0.5 V (a 4): a = 2 + 2 / 9; row 1 between 0 V (a 5) and 0.3 V (a 6): a = 5 + 1 / 3
  auto both = jiwear::ramp_coefficients(r, 0, 0.5, 3e-15, 0.1);
  EXPECT_NEAR(both.first, 0.5 * (2.0 + 2.0 / 9.0) + 0.5 * (5.0 + 1.0 / 3.0), 1e-12);
  // 0.4 V: row 1 ends at 0.3 V, so the span ends at 0 V and both rows are read at 3 fF
  // row 0 between 2 fF (a 2) and 5 fF (a 4): a = 2 + 2 / 3; row 1 between 2 fF (a 5) and 5 fF (a 6): a = 5 + 1 / 3
  auto one = jiwear::ramp_coefficients(r, 0, 0.5, 3e-15, 0.4);
  EXPECT_NEAR(one.first, 0.5 * (2.0 + 2.0 / 3.0) + 0.5 * (5.0 + 1.0 / 3.0), 1e-12);
  EXPECT_TRUE(jiwear::row_reaches(r.rows[1], 0.3));
  EXPECT_FALSE(jiwear::row_reaches(r.rows[1], 0.31));
  std::cout << "  both rows: a " << both.first << ", one row: a " << one.first << std::endl;
}

TEST(RampEnd, LastSlewIntervalAndLastKnotInterval) {
  RampResponse r = response();
  // slew 35 ps: rows 1 and 2, fraction 0.75; margin 0.0 V at 4.5 fF
  // row 1: 0.0 is its knot at 2 fF: a = 5, b = 50
  // row 2: between -0.02 and 0.02 (the last knot interval, past the axis): fraction 0.5, a = 12, b = 120
  // a = 0.25 * 5 + 0.75 * 12 = 10.25, b = 102.5
  auto [linear, quadratic] = jiwear::ramp_coefficients(r, 1, 0.75, 4.5e-15, 0.0);
  std::cout << "  35 ps, 0 V: a " << linear << ", b " << quadratic << std::endl;
  EXPECT_NEAR(linear, 10.25, 1e-12);
  EXPECT_NEAR(quadratic, 102.5, 1e-12);
}

TEST(RampEnd, MarginPastARowIsReadAtTheQueryLoad) {
  RampResponse r = response();
  // past row 0's last knot (0.6 V > 0.5 V): read at 3.5 fF, between 2 and 5 fF, fraction 0.5: a = 3, b = 30
  auto above = jiwear::row_coefficients(r.rows[0], 3.5e-15, 0.6);
  EXPECT_NEAR(above.first, 3.0, 1e-12);
  EXPECT_NEAR(above.second, 30.0, 1e-12);
  // below row 1's first knot (-0.2 V < -0.1 V): read at 1.25 fF, between 1 and 1.5 fF, fraction 0.5: a = 5, b = 50
  auto below = jiwear::row_coefficients(r.rows[1], 1.25e-15, -0.2);
  EXPECT_NEAR(below.first, 5.0, 1e-12);
  EXPECT_NEAR(below.second, 50.0, 1e-12);
  // inside the span read in margin but below row 0's first knot (-0.06 V < -0.05 V): its first knot, a = 1, b = 10
  auto band = jiwear::row_coefficients(r.rows[0], 1.5e-15, -0.06);
  EXPECT_NEAR(band.first, 1.0, 1e-12);
  EXPECT_NEAR(band.second, 10.0, 1e-12);
  // the same 10 mV past the span: weight 0.75 on the first knot and 0.25 on the reading at 1.5 fF (a = 1.5, b = 15)
  auto blended = jiwear::row_coefficients(r.rows[0], 1.5e-15, -0.17);
  EXPECT_NEAR(blended.first, 1.125, 1e-12);
  EXPECT_NEAR(blended.second, 11.25, 1e-12);
  // a row read by load ignores its margins
  RampRow by_load = r.rows[1];
  by_load.by_load = true;
  auto loaded = jiwear::row_coefficients(by_load, 1.25e-15, 0.0);
  EXPECT_NEAR(loaded.first, 5.0, 1e-12);
  std::cout << "  above " << above.first << ", below " << below.first << std::endl;
}

TEST(RampEnd, CheckAcceptsTheTestResponse) {
  EXPECT_NO_THROW(jiwear::check_ramp_response(response(), kSlews, kLoads, 2, "test"));
}

TEST(RampEnd, CheckRefusesUnsortedKnots) {
  RampResponse r = response();
  std::swap(r.rows[1].knots[1], r.rows[1].knots[2]);
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"); }), "not sorted by load");
}

TEST(RampEnd, CheckRefusesAKnotOutsideTheRow) {
  RampResponse r = response();
  r.rows[2].knots.back().load_f = 5e-15 * jiwear::past_end_factor * 1.01;
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"); }), "outside the row");
  r = response();
  r.rows[2].knots.back().load_f = 5e-15 * jiwear::past_end_factor * 0.99;
  EXPECT_NO_THROW(jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"));
}

TEST(RampEnd, CheckRefusesAMarginOutOfOrder) {
  RampResponse r = response();
  r.rows[2].knots[3].margin_v = -0.12;
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"); }), "out of order");
  r.rows[2].by_load = true;
  EXPECT_NO_THROW(jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"));
}

TEST(RampEnd, CheckRefusesAMissingGridLoadAndAWrongShape) {
  RampResponse r = response();
  r.rows[1].knots.erase(r.rows[1].knots.begin() + 2);
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"); }), "no knot at the grid load");
  r = response();
  r.rows.pop_back();
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"); }), "differ from the slew axis");
  r = response();
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 1, "test"); }), "does not exist");
  r.rows[0].knots[0].linear = std::nan("");
  expect_contains(failure_of([&] { jiwear::check_ramp_response(r, kSlews, kLoads, 2, "test"); }), "not a number");
}

TEST(KnotPlacement, KnotsInsideARowInLogLoad) {
  // margins -0.1, 0.1 and 0.2 V at 1, 2 and 5 fF: -0.08 .. 0 lie in the first interval, 0.04 too
  // -0.08: fraction 0.1 of ln 2, load 2^0.1 fF
  auto knots = jiwear::place_knots(kLoads, {{-0.1, 0.1, 0.2}});
  ASSERT_EQ(knots.size(), 1u);
  std::vector<double> targets;
  for (const auto& knot : knots[0]) targets.push_back(knot.target_v);
  std::cout << "  " << knots[0].size() << " knots" << std::endl;
  ASSERT_EQ(knots[0].size(), 6u);
  EXPECT_NEAR(knots[0][0].load_f, 1e-15 * std::pow(2.0, 0.1), 1e-24);
  EXPECT_NEAR(knots[0][0].target_v, -0.08, 1e-12);
  EXPECT_NEAR(knots[0][5].load_f, 1e-15 * std::pow(2.0, 0.7), 1e-24);
  for (const auto& knot : knots[0]) EXPECT_FALSE(knot.past_end);
}

TEST(KnotPlacement, AMarginOutsideTheAxisTakesNoKnot) {
  // every knot margin lies below the row's first margin, and no neighbour ends in the band
  auto knots = jiwear::place_knots(kLoads, {{0.3, 0.5, 0.9}});
  EXPECT_TRUE(knots[0].empty());
}

TEST(KnotPlacement, KnotsWithinTheToleranceAreMerged) {
  // Margins -0.5, -0.1 and 1.9 V at 1, 2 and 5 fF put every knot margin in the second interval, 0.02 V apart in
  // margin and 0.0092 apart in log load: -0.08 and -0.06 fall on the grid load 2 fF, -0.04 is kept, -0.02 and 0 fall
  // on it, and 0.04 is kept.
  auto knots = jiwear::place_knots(kLoads, {{-0.5, -0.1, 1.9}});
  std::vector<double> targets;
  for (const auto& knot : knots[0]) targets.push_back(knot.target_v);
  std::cout << "  " << targets.size() << " knots after merging" << std::endl;
  ASSERT_EQ(targets.size(), 2u);
  EXPECT_NEAR(targets[0], -0.04, 1e-12);
  EXPECT_NEAR(targets[1], 0.04, 1e-12);

  // -0.08 V lands 0.0016 past 2 fF in log load and is merged into the grid load; -0.06 V is kept
  auto on_grid = jiwear::place_knots(kLoads, {{-0.2, -0.0805, 0.5}});
  ASSERT_FALSE(on_grid[0].empty());
  EXPECT_NEAR(on_grid[0].front().target_v, -0.06, 1e-12);
  for (const auto& knot : on_grid[0]) EXPECT_GE(std::fabs(std::log(knot.load_f / 2e-15)), jiwear::knot_merge_log_load);
}

TEST(KnotPlacement, NeighbourEndInTheBandGivesKnotsPastTheAxis) {
  // row 0 ends at -0.003 V at 5 fF, row 1 at -0.086 V: row 1 takes knots past 5 fF out to -0.003 V
  // row 1's last slope is (-0.086 + 0.2) / ln 2.5 per unit of log load
  auto knots = jiwear::place_knots(kLoads, {{-0.5, -0.2, -0.003}, {-0.6, -0.2, -0.086}});
  std::size_t past = 0;
  double slope = (-0.086 + 0.2) / std::log(2.5);
  for (const auto& knot : knots[1])
    if (knot.past_end) {
      ++past;
      EXPECT_GT(knot.load_f, 5e-15);
      EXPECT_LE(knot.load_f, 5e-15 * jiwear::past_end_factor);
      double expected = 5e-15 * std::exp((knot.target_v + 0.086) / slope);
      EXPECT_NEAR(knot.load_f, std::min(expected, 20e-15), 1e-24);
    }
  std::cout << "  row 1: " << knots[1].size() << " knots, " << past << " past the axis" << std::endl;
  // -0.08, -0.06, -0.04, -0.02 and the neighbour's -0.003
  EXPECT_EQ(past, 5u);
  // row 0 reaches -0.086 V inside its axis, so it takes none past the axis
  for (const auto& knot : knots[0]) EXPECT_FALSE(knot.past_end);
}

TEST(KnotPlacement, NeighbourStartInTheBandGivesKnotsBelowTheAxis) {
  // row 1 starts at -0.05 V at 1 fF, row 0 at 0.02 V: row 0 takes knots below 1 fF down to -0.05 V, capped at 0.25 fF
  auto knots = jiwear::place_knots(kLoads, {{0.02, 0.3, 0.9}, {-0.05, 0.1, 0.5}});
  std::size_t past = 0;
  for (const auto& knot : knots[0])
    if (knot.past_end) {
      ++past;
      EXPECT_LT(knot.load_f, 1e-15);
      EXPECT_GE(knot.load_f, 1e-15 / jiwear::past_end_factor);
    }
  std::cout << "  row 0: " << past << " knots below the axis" << std::endl;
  EXPECT_GE(past, 1u);
}

TEST(KnotPlacement, RowsWithDifferentKnotCounts) {
  auto knots = jiwear::place_knots(kLoads, {{0.3, 0.5, 0.9}, {-0.1, 0.1, 0.2}, {-0.05, -0.01, 0.03}});
  EXPECT_EQ(knots[0].size(), 0u);
  EXPECT_EQ(knots[1].size(), 6u);
  EXPECT_EQ(knots[2].size(), 3u);  // -0.04, -0.02 and 0
}

TEST(KnotPlacement, MarginsThatDoNotRiseTakeNoKnots) {
  auto knots = jiwear::place_knots(kLoads, {{-0.1, -0.1, 0.2}});
  EXPECT_TRUE(knots[0].empty());
  expect_contains(failure_of([] { jiwear::place_knots(kLoads, {{-0.1, 0.2}}); }), "differs from the load axis");
  expect_contains(failure_of([] { jiwear::place_knots(kLoads, {{-0.1, std::nan(""), 0.2}}); }), "not a number");
  expect_contains(failure_of([] { jiwear::place_knots({2e-15, 1e-15}, {{-0.1, 0.2}}); }), "not positive and rising");
}

TEST(BuildRow, PlacedKnotOutOfOrderIsDropped) {
  std::vector<RampKnot> grid{{1e-15, -0.1, 1, 1}, {2e-15, 0.1, 2, 2}, {5e-15, 0.2, 3, 3}};
  // 1.2 fF in order, 1.5 fF below the knot before it, 3 fF above the grid knot after it, 6 fF past the axis in order
  std::vector<RampKnot> placed{{1.2e-15, -0.05, 9, 9}, {1.5e-15, -0.06, 9, 9}, {3e-15, 0.25, 9, 9}, {6e-15, 0.3, 9, 9}};
  RampRow row = jiwear::build_row(grid, placed);
  std::vector<double> loads;
  for (const auto& knot : row.knots) loads.push_back(knot.load_f);
  EXPECT_EQ(loads, (std::vector<double>{1e-15, 1.2e-15, 2e-15, 5e-15, 6e-15}));
  EXPECT_FALSE(row.by_load);
  // grid margins that fall: read by load, grid knots alone
  RampRow flat = jiwear::build_row({{1e-15, 0.1, 1, 1}, {2e-15, 0.05, 2, 2}}, placed);
  EXPECT_TRUE(flat.by_load);
  EXPECT_EQ(flat.knots.size(), 2u);
}

// Each transistor of a fixture netlist as its own group, so that the test names devices
struct Fixture {
  jiwear::Subcircuit cell;
  std::vector<jiwear::GroupInfo> groups;
};

Fixture fixture(const std::string& cell) {
  std::vector<jiwear::Flavour> flavours{{"sky130_fd_pr__nfet_01v8", jiwear::DeviceType::nmos},
                                        {"sky130_fd_pr__pfet_01v8_hvt", jiwear::DeviceType::pmos}};
  Fixture out;
  out.cell = jiwear::read_subcircuit(std::string(JIWEAR_SOURCE_DIR) + "/tests/fixtures/" + cell + ".spice", cell,
                                     flavours, jiwear::LengthUnit::micrometre);
  for (const auto& device : out.cell.transistors) {
    jiwear::GroupInfo group;
    group.name = device.name;
    group.type = device.type;
    group.gate = device.gate;
    group.devices = {device.name};
    group.weights.assign(1, device.width_nm);
    out.groups.push_back(group);
  }
  return out;
}

std::vector<std::string> names(const Fixture& f, const std::vector<std::size_t>& indices) {
  std::vector<std::string> out;
  for (std::size_t g : indices) out.push_back(f.groups[g].name);
  return out;
}

const jiwear::Supplies kSupplies{{"VPWR", "VPB"}, {"VGND", "VNB"}};

TEST(SwitchingGroups, MuxSelectDrivesTheOutputStageWhenNegative) {
  Fixture mux = fixture("sky130_fd_sc_hd__mux2i_1");
  // !A0&A1: S rising pulls Y down through X3 and X8, S falling pulls it up through X1 and X2
  auto falling = jiwear::switching_groups(mux.cell, kSupplies, mux.groups, "S", "Y", false, true);
  auto rising = jiwear::switching_groups(mux.cell, kSupplies, mux.groups, "S", "Y", true, false);
  EXPECT_EQ(names(mux, falling), std::vector<std::string>{"X3"});
  EXPECT_EQ(names(mux, rising), std::vector<std::string>{"X1"});
  // A0&!A1: S rising raises Y through the select inverter and X4, an inner stage
  EXPECT_TRUE(jiwear::switching_groups(mux.cell, kSupplies, mux.groups, "S", "Y", true, true).empty());
  EXPECT_TRUE(jiwear::switching_groups(mux.cell, kSupplies, mux.groups, "S", "Y", false, false).empty());
  // the data input drives its own branch of the output stage
  EXPECT_EQ(names(mux, jiwear::switching_groups(mux.cell, kSupplies, mux.groups, "A0", "Y", false, true)),
            std::vector<std::string>{"X9"});
  std::cout << "  S to Y: " << falling.size() << " falling, " << rising.size() << " rising" << std::endl;
}

TEST(SwitchingGroups, BufferInputDrivesOnlyItsFirstStage) {
  Fixture buffer = fixture("sky130_fd_sc_hd__buf_8");
  // positive edges have none, and the input's devices lie outside the output stage for either sense
  EXPECT_TRUE(jiwear::switching_groups(buffer.cell, kSupplies, buffer.groups, "A", "X", true, true).empty());
  EXPECT_TRUE(jiwear::switching_groups(buffer.cell, kSupplies, buffer.groups, "A", "X", false, true).empty());
  EXPECT_TRUE(jiwear::switching_groups(buffer.cell, kSupplies, buffer.groups, "A", "X", true, false).empty());
  // the output stage's own gate net does switch it
  EXPECT_FALSE(jiwear::switching_groups(buffer.cell, kSupplies, buffer.groups, "a_27_47#", "X", false, true).empty());
}

// Three slews and loads, the falling edge's margins in volts of the ramp at each grid point:
//   10 ps   0.5   0.8   1.2
//   100 ps  0.3   0.5   0.9
//   500 ps -0.3  -0.1   0.02
// stored as seconds past the ramp end, v S 1.25 / 1.8. The first slew interval holds no negative margin.
jiwear::CellResult margin_cell(bool with_knots) {
  jiwear::CellResult cell{};
  cell.cell = "margin_case";
  cell.vdd = 1.8;
  cell.ramp_per_slew = 1.25;
  cell.slews_s = {10e-12, 100e-12, 500e-12};
  cell.loads_f = kLoads;
  cell.sensitivity_slews = {0, 1, 2};
  cell.sensitivity_loads = {0, 1, 2};
  jiwear::GroupInfo group{};
  group.name = "X1";
  group.devices = {"X1"};
  group.weights = {1.0};
  cell.groups = {group};
  std::vector<std::vector<double>> volts{{0.5, 0.8, 1.2}, {0.3, 0.5, 0.9}, {-0.3, -0.1, 0.02}};
  jiwear::StateTables state{};
  for (int edge : {jiwear::edge_rise, jiwear::edge_fall}) {
    state.ramp_end[edge] = jiwear::Table(3, std::vector<double>(3));
    for (std::size_t i = 0; i < 3; ++i)
      for (std::size_t j = 0; j < 3; ++j) state.ramp_end[edge][i][j] = volts[i][j] * cell.slews_s[i] * 1.25 / 1.8;
  }
  if (with_knots) {
    RampResponse ramp;
    ramp.group = 0;
    ramp.quantity = jiwear::transition_fall;
    ramp.rows.resize(3);
    for (std::size_t i = 0; i < 3; ++i)
      for (std::size_t j = 0; j < 3; ++j) ramp.rows[i].knots.push_back({kLoads[j], volts[i][j], 1e-10, 0.0});
    state.ramp = {ramp};
  }
  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  arc.states = {state};
  cell.arcs = {arc};
  return cell;
}

TEST(CornerPoint, LiesWhereTheMarginIsMinusTheShift) {
  jiwear::CellResult cell = margin_cell(true);
  for (double fraction : {0.0, 0.37, 1.0}) {
    auto point = jiwear::corner_point(cell, cell.arcs[0], 1, jiwear::edge_fall, 0.5, fraction, 0.08);
    ASSERT_TRUE(point.found) << point.reason;
    double margin = jiwear::fresh_margin_v(cell, cell.arcs[0].states[0], jiwear::edge_fall, point.slew_s, point.load_f);
    std::cout << "  fraction " << fraction << ": " << point.slew_s * 1e12 << " ps, " << point.load_f * 1e15
              << " fF, x " << point.shift_v * 1e3 << " mV, v_f " << margin * 1e3 << " mV" << std::endl;
    EXPECT_NEAR(margin, -point.shift_v, jiwear::corner_tolerance_v);
    EXPECT_NEAR(point.slew_s, 300e-12, 1e-21);
    EXPECT_GE(point.shift_v, jiwear::corner_shift_floor_v);
    EXPECT_LE(point.shift_v, 0.08);
    EXPECT_GE(point.load_f, kLoads.front());
    EXPECT_LE(point.load_f, kLoads.back());
  }
}

TEST(CornerPoint, NoSpanOrNoSwitchingGroupIsNamed) {
  jiwear::CellResult cell = margin_cell(true);
  auto none = jiwear::corner_point(cell, cell.arcs[0], 0, jiwear::edge_fall, 0.5, 0.5, 0.08);
  EXPECT_FALSE(none.found);
  expect_contains(none.reason, "no span of the ramp-end corner on the falling edge");
  auto rising = jiwear::corner_point(cell, cell.arcs[0], 1, jiwear::edge_rise, 0.5, 0.5, 0.08);
  EXPECT_FALSE(rising.found);
  expect_contains(rising.reason, "no switching group on the rising edge");
  jiwear::CellResult bare = margin_cell(false);
  EXPECT_FALSE(jiwear::corner_point(bare, bare.arcs[0], 1, jiwear::edge_fall, 0.5, 0.5, 0.08).found);
  std::cout << "  " << none.reason << std::endl;
}

TEST(KnotCheck, PicksThePlacedKnotNearestMinusFortyInTheLastRowThatHasOne) {
  jiwear::CellResult cell = margin_cell(true);
  auto& rows = cell.arcs[0].states[0].ramp[0].rows;
  // row 1 gets -0.05 V and -0.02 V knots, row 2 only a knot past the axis, so row 1 is the last with a placed knot
  rows[1].knots.insert(rows[1].knots.begin() + 1, {{1.5e-15, -0.05, 1e-10, 0.0}, {1.8e-15, -0.02, 1e-10, 0.0}});
  rows[2].knots.push_back({6e-15, 0.05, 1e-10, 0.0});
  auto checked = jiwear::knot_to_check(cell, cell.arcs[0]);
  EXPECT_EQ(checked.row, 1u);
  EXPECT_EQ(checked.knot.load_f, 1.5e-15);
  // the other order of the two distances: -0.035 V is then the nearer
  rows[1].knots[2].margin_v = -0.035;
  EXPECT_EQ(jiwear::knot_to_check(cell, cell.arcs[0]).knot.load_f, 1.8e-15);
  // a placed knot in the last row wins over the nearer one before it
  rows[2].knots.insert(rows[2].knots.begin() + 1, {1.2e-15, -0.25, 1e-10, 0.0});
  checked = jiwear::knot_to_check(cell, cell.arcs[0]);
  EXPECT_EQ(checked.row, 2u);
  EXPECT_EQ(checked.knot.load_f, 1.2e-15);
  std::cout << "  row " << checked.row << ", " << checked.knot.load_f * 1e15 << " fF" << std::endl;
}

TEST(KnotCheck, GridKnotsAloneOrNoKnotsAreRefused) {
  jiwear::CellResult grid_only = margin_cell(true);
  expect_contains(failure_of([&] { jiwear::knot_to_check(grid_only, grid_only.arcs[0]); }), "no placed knot");
  jiwear::CellResult bare = margin_cell(false);
  expect_contains(failure_of([&] { jiwear::knot_to_check(bare, bare.arcs[0]); }), "no ramp-end knots");
}

TEST(GroupStages, TheSelectInverterIsAStageOfItsOwn) {
  Fixture mux = fixture("sky130_fd_sc_hd__mux2i_1");
  auto stages = jiwear::detail::group_stages(mux.groups, mux.cell, kSupplies);
  std::map<std::string, std::size_t> of;
  for (std::size_t g = 0; g < mux.groups.size(); ++g) of[mux.groups[g].name] = stages[g];
  EXPECT_EQ(of["X0"], of["X6"]);
  for (const char* name : {"X1", "X2", "X3", "X4", "X5", "X7", "X8", "X9"}) {
    EXPECT_EQ(of[name], of["X1"]) << name;
    EXPECT_NE(of[name], of["X0"]) << name;
  }
  Fixture buffer = fixture("sky130_fd_sc_hd__buf_8");
  auto buffer_stages = jiwear::detail::group_stages(buffer.groups, buffer.cell, kSupplies);
  std::set<std::size_t> distinct(buffer_stages.begin(), buffer_stages.end());
  std::cout << "  mux2i_1 stages: " << std::set<std::size_t>(stages.begin(), stages.end()).size() << ", buf_8 stages: "
            << distinct.size() << std::endl;
  EXPECT_EQ(distinct.size(), 2u);
}

TEST(GroupStages, PlanPairsEveryGroupOfAStageOnceAndKeepsGatePairsFirst) {
  Fixture mux = fixture("sky130_fd_sc_hd__mux2i_1");
  auto plan = jiwear::detail::plan_of({10e-12, 20e-12, 40e-12}, {1e-15, 2e-15, 5e-15}, mux.groups, mux.cell, kSupplies);
  // gate-net pairs: X0 and X1 against X3 and X6 on S, X4 with X5, X2 with X9 and X7 with X8; the 8 groups of the
  // output stage give 28 pairs, of which X1 with X3, X4 with X5, X2 with X9 and X7 with X8 are gate-net pairs already
  EXPECT_EQ(plan.gate_pairs, 7u);
  EXPECT_EQ(plan.pairs.size(), 7u + 28u - 4u);
  std::set<std::pair<std::size_t, std::size_t>> unique(plan.pairs.begin(), plan.pairs.end());
  EXPECT_EQ(unique.size(), plan.pairs.size());
  // every pair's sets hold both groups at 40 mV and 80 mV, and no two pairs share a set
  std::set<std::size_t> sets;
  for (std::size_t p = 0; p < plan.pairs.size(); ++p)
    for (int step = 0; step < 2; ++step) {
      std::size_t set = plan.pair_set_of(p, step);
      EXPECT_TRUE(sets.insert(set).second);
      for (std::size_t g : {plan.pairs[p].first, plan.pairs[p].second})
        for (const auto& device : mux.groups[g].devices)
          EXPECT_EQ(plan.shift_sets.at(set).at(device), step ? 0.08 : 0.04);
      EXPECT_EQ(plan.shift_sets.at(set).size(),
                mux.groups[plan.pairs[p].first].devices.size() + mux.groups[plan.pairs[p].second].devices.size());
    }
}

// Results of one arc on a 3 by 3 grid: every set at every screen point moves the falling delay by the given change
jiwear::detail::Results screen_results(const jiwear::detail::SweepPlan& plan, const std::map<std::size_t, double>& change_s) {
  jiwear::detail::Results results;
  for (const auto& [i, j] : plan.screen)
    for (std::size_t set = 0; set < plan.shift_sets.size(); ++set) {
      jiwear::detail::Measured measured;
      measured.delay_rise = measured.transition_rise = measured.transition_fall = 10e-12;
      auto found = change_s.find(set);
      measured.delay_fall = 10e-12 + (set == 0 || found == change_s.end() ? 0.0 : found->second);
      results[{0, jiwear::detail::Point{plan.grid.slews[i], plan.grid.loads[j], set}}] = measured;
    }
  return results;
}

TEST(GroupStages, CrossPairsTakeTheirRunsPastAQuarterPicosecondAndGatePairsPastTheResolution) {
  Fixture mux = fixture("sky130_fd_sc_hd__mux2i_1");
  auto plan = jiwear::detail::plan_of({10e-12, 20e-12, 40e-12}, {1e-15, 2e-15, 5e-15}, mux.groups, mux.cell, kSupplies);
  jiwear::CharacteriseOptions options;
  std::size_t gate = 0, cross = plan.gate_pairs;
  auto [g1, h1] = plan.pairs[gate];
  auto [g2, h2] = plan.pairs[cross];
  for (double step : {-0.01e-12, 0.01e-12}) {
    // each group alone moves the delay by 1 ps, each pair by 2 ps plus its excess
    std::map<std::size_t, double> change;
    for (std::size_t g = 0; g < mux.groups.size(); ++g) change[plan.set_of(g, 1)] = 1e-12;
    change[plan.pair_set_of(gate, 1)] = 2e-12 + options.resolution_s + step;
    change[plan.pair_set_of(cross, 1)] = 2e-12 + options.cross_coupling_s + step;
    auto results = screen_results(plan, change);
    jiwear::detail::EdgeMask active(1, std::vector<unsigned>(mux.groups.size(), jiwear::detail::fall_edge));
    auto coupled = jiwear::detail::coupled_pairs(plan, results, {true}, active, options);
    bool past = step > 0.0;
    EXPECT_EQ(coupled[0][gate] != 0u, past) << mux.groups[g1].name << " with " << mux.groups[h1].name;
    EXPECT_EQ(coupled[0][cross] != 0u, past) << mux.groups[g2].name << " with " << mux.groups[h2].name;
    std::cout << "  excess " << (past ? "just past" : "just inside") << " the thresholds: gate pair "
              << (coupled[0][gate] ? "coupled" : "not coupled") << ", cross pair "
              << (coupled[0][cross] ? "coupled" : "not coupled") << std::endl;
  }
}

TEST(DutyTimeCornerPoints, EachDutyPlacesItsOwnShiftAndNamesWhatItCannotPlace) {
  jiwear::CellResult cell = margin_cell(true);
  std::vector<std::string> missing;
  // DF 0.5 moves the falling switching group by 30 mV, DF 0 by 5 mV, under the 10 mV floor
  auto points = jiwear::duty_time_corner_points(cell, cell.arcs[0], {{0.0, {0.005}}, {0.5, {0.03}}}, missing);
  ASSERT_EQ(points.size(), 1u);
  EXPECT_EQ(points[0].name, "ramp-end corner at DF 0.5, last slew interval");
  EXPECT_NEAR(points[0].slew_s, 300e-12, 1e-21);
  double margin = jiwear::fresh_margin_v(cell, cell.arcs[0].states[0], jiwear::edge_fall, points[0].slew_s,
                                         points[0].load_f);
  EXPECT_NEAR(margin, -0.03, jiwear::corner_tolerance_v);
  // DF 0 places nothing, and the middle interval (10 to 100 ps) holds no negative margin at either DF
  ASSERT_EQ(missing.size(), 3u);
  for (const auto& line : missing) std::cout << "  " << line << std::endl;
  expect_contains(missing[0], "DF 0 in the last slew interval");
  expect_contains(missing[1], "DF 0 in the middle slew interval");
  expect_contains(missing[2], "DF 0.5 in the middle slew interval");
  expect_contains(missing[2], "no switching group on the rising edge");
  // group shifts that do not match the groups are refused
  expect_contains(failure_of([&] { jiwear::duty_time_corner_points(cell, cell.arcs[0], {{0.5, {0.03, 0.01}}}, missing); }),
                  "do not match the groups");
}

}  // namespace
