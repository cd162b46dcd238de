// Characterisation steps: slowest state, load search, refinement cap
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/shifted.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

TEST(SlowestState, TakesEachQuantityFromItsSlowestStateInBothOrders) {
  // the first state is slower in cell_rise and fall_transition, the second in the other two
  jiwear::PointResult first{120 * ps, 40 * ps, 70 * ps, 55 * ps, 1e-15, 2e-15};
  jiwear::PointResult second{110 * ps, 45 * ps, 90 * ps, 50 * ps, 3e-15, 4e-15};
  for (bool first_first : {true, false}) {
    SCOPED_TRACE(first_first ? "first first" : "second first");
    auto worst = jiwear::slowest_state(first_first ? std::vector<jiwear::PointResult>{first, second}
                                                   : std::vector<jiwear::PointResult>{second, first});
    EXPECT_EQ(worst.delay_rise_s, 120 * ps);
    EXPECT_EQ(worst.transition_rise_s, 45 * ps);
    EXPECT_EQ(worst.delay_fall_s, 90 * ps);
    EXPECT_EQ(worst.transition_fall_s, 55 * ps);
  }
  EXPECT_THROW(jiwear::slowest_state({}), std::runtime_error);
}

TEST(LoadSearch, SmallestCrossingOfAnyArcInBothOrders) {
  // max slew 100 ps; curve one crosses halfway from 4 to 8 fF (6 fF), curve two a quarter of the way (5 fF)
  jiwear::LoadCurve one{"A to Y rising", {2 * fF, 4 * fF, 8 * fF}, {40 * ps, 80 * ps, 120 * ps}};
  jiwear::LoadCurve two{"B to Y falling", {2 * fF, 4 * fF, 8 * fF}, {50 * ps, 90 * ps, 130 * ps}};
  double from_one_first = jiwear::smallest_load_reaching({one, two}, 100 * ps);
  double from_two_first = jiwear::smallest_load_reaching({two, one}, 100 * ps);
  std::cout << "  crossing " << from_one_first / fF << " fF and " << from_two_first / fF << " fF" << std::endl;
  EXPECT_NEAR(from_one_first, 5 * fF, 1e-24);
  EXPECT_NEAR(from_two_first, 5 * fF, 1e-24);
  EXPECT_NEAR(jiwear::smallest_load_reaching({one}, 100 * ps), 6 * fF, 1e-24);
}

TEST(LoadSearch, CurveThatNeverReachesTheLastSlewFails) {
  jiwear::LoadCurve reaches{"A to Y rising", {2 * fF, 4 * fF}, {40 * ps, 120 * ps}};
  jiwear::LoadCurve short_of_it{"A to Y falling", {2 * fF, 4 * fF}, {40 * ps, 99 * ps}};
  std::string message = failure_of([&] { jiwear::smallest_load_reaching({reaches, short_of_it}, 100 * ps); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "A to Y falling");
  jiwear::LoadCurve garbled{"B to Y rising", {2 * fF, 4 * fF}, {40 * ps, 0.0 / 0.0}};
  EXPECT_THROW(jiwear::smallest_load_reaching({garbled}, 100 * ps), std::runtime_error);
  jiwear::LoadCurve unmatched{"B to Y rising", {2 * fF, 4 * fF}, {40 * ps}};
  EXPECT_THROW(jiwear::smallest_load_reaching({unmatched}, 100 * ps), std::runtime_error);
}

TEST(BetweenPoints, BoundIsTheLargerOfFivePercentAndTwoPicoseconds) {
  jiwear::CellResult cell{};
  cell.cell = "grid_case";
  cell.worst_between_points_at = "A cell_fall at 300 ps, 20 fF";
  jiwear::CharacteriseOptions options;
  cell.worst_between_points_of_bound = 0.999;
  EXPECT_NO_THROW(jiwear::check_between_points(cell, options));
  cell.worst_between_points_of_bound = 1.001;
  std::string message = failure_of([&] { jiwear::check_between_points(cell, options); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "A cell_fall at 300 ps, 20 fF");
  cell.worst_between_points_of_bound = 0.0 / 0.0;
  EXPECT_THROW(jiwear::check_between_points(cell, options), std::runtime_error);
}

TEST(BetweenPoints, AgedFigureIsReportedAndANumber) {
  jiwear::CellResult cell{};
  cell.cell = "grid_case";
  jiwear::CharacteriseOptions options;
  cell.worst_shift_between_points_of_bound = 7.5;
  EXPECT_NO_THROW(jiwear::check_between_points(cell, options));
  cell.worst_shift_between_points_of_bound = 0.0 / 0.0;
  std::cout << "  " << failure_of([&] { jiwear::check_between_points(cell, options); }) << std::endl;
}

TEST(SplitWorstIntervals, WorstIntervalFirstInBothOrders) {
  const std::vector<double> axis{1, 2, 4, 8};
  // one point of room: the interval that missed by more is split
  auto first = jiwear::split_worst_intervals(axis, {{0, 3.0}, {2, 5.0}}, 5);
  auto second = jiwear::split_worst_intervals(axis, {{0, 5.0}, {2, 3.0}}, 5);
  std::cout << "  " << first.size() << " and " << second.size() << " points" << std::endl;
  EXPECT_EQ(first, (std::vector<double>{1, 2, 4, 6, 8}));
  EXPECT_EQ(second, (std::vector<double>{1, 1.5, 2, 4, 8}));

  // room for both, and none
  EXPECT_EQ(jiwear::split_worst_intervals(axis, {{0, 3.0}, {2, 5.0}}, 6), (std::vector<double>{1, 1.5, 2, 4, 6, 8}));
  EXPECT_EQ(jiwear::split_worst_intervals(axis, {{0, 3.0}, {2, 5.0}}, 4), axis);
  EXPECT_EQ(jiwear::split_worst_intervals(axis, {}, 12), axis);

  // an interval past the axis, and a miss that is not a number
  std::cout << "  " << failure_of([&] { jiwear::split_worst_intervals(axis, {{3, 2.0}}, 12); }) << std::endl;
  std::cout << "  " << failure_of([&] { jiwear::split_worst_intervals(axis, {{1, 0.0 / 0.0}}, 12); }) << std::endl;
}

class RefinementCap : public jiwear::testing::FolderTest {
 protected:
  RefinementCap() : FolderTest("jiwear_refinement_cap_") {}
};

// A 2 x 2 grid over the whole range with one round and no room to split: the centre misses ngspice by far more than
// 5% or 2 ps, so the characterisation must stop before its sensitivity runs.
TEST_F(RefinementCap, MissAboveTheBoundAtTheCapFails) {
  const std::string root = JIWEAR_SOURCE_DIR;
  const std::string cell_name = "sky130_fd_sc_hd__nand3_2";
  jiwear::Kit kit = jiwear::read_kit(root + "/kits/sky130hd.toml", root);
  fs::path logic = folder / (cell_name + ".spice");
  fs::copy_file(root + "/tests/fixtures/netlist/" + cell_name + ".extracted.spice", logic);
  jiwear::Subcircuit cell = jiwear::read_subcircuit(logic.string(), cell_name, kit.flavours, kit.length_unit);
  fs::path shifted = folder / (cell_name + ".shifted.spice");
  jiwear::write_shifted_netlist(logic.string(), cell, {}, shifted.string(), "refinement cap test");

  jiwear::CharacteriseOptions options;
  options.workers = 2;
  options.work_folder = (folder / "work").string();
  options.grid_points = 2;
  options.refine_rounds = 1;
  options.max_axis_points = 2;
  std::string message = failure_of([&] {
    jiwear::characterise_cell(kit, kit.corner("tt"), kit.cell(cell_name), shifted.string(), logic.string(),
                              root + "/tests/cases/arc_model/sky130hd_tt_fits.json", options);
  });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "refinement stopped");
  EXPECT_FALSE(fs::exists(folder / "work" / "tt" / cell_name / "screen")) << "the sensitivity runs started";
}

// Cell kinds: a three-state output is refused by name before any run, and a select state that does not switch the
// output is refused for a non-unate arc
TEST_F(RefinementCap, ThreeStateOutputIsRefusedByName) {
  const std::string root = JIWEAR_SOURCE_DIR;
  const std::string cell_name = "sky130_fd_sc_hd__ebufn_2";
  jiwear::Kit kit = jiwear::read_kit(root + "/kits/sky130hd.toml", root);
  jiwear::CellConfig config{cell_name, {"A", "TE_B"}, {"Z"}};
  std::string netlist = root + "/tests/fixtures/" + cell_name + ".spice";
  jiwear::CharacteriseOptions options;
  options.work_folder = (folder / "work").string();
  std::string message = failure_of([&] {
    jiwear::setup_cell(kit, kit.corner("tt"), config, netlist, netlist, options);
  });
  std::cout << "  " << message << std::endl;
  expect_contains(message, cell_name + ": output Z");
  expect_contains(message, "three-state output, a kind of arc that is not built yet");
  EXPECT_FALSE(fs::exists(folder / "work")) << "a run started";
}

TEST_F(RefinementCap, SelectStateThatDoesNotSwitchTheOutputIsRefused) {
  const std::string root = JIWEAR_SOURCE_DIR;
  const std::string cell_name = "sky130_fd_sc_hd__mux2i_1";
  jiwear::Kit kit = jiwear::read_kit(root + "/kits/sky130hd.toml", root);
  jiwear::CellConfig config{cell_name, {"A0", "A1", "S"}, {"Y"}};
  std::string netlist = root + "/tests/fixtures/" + cell_name + ".spice";
  jiwear::CharacteriseOptions options;
  options.work_folder = (folder / "work").string();
  std::vector<jiwear::ArcPoint> points{{100 * ps, 5 * fF, {}}};
  for (bool level : {false, true}) {
    std::string message = failure_of([&] {
      jiwear::simulate_arc_points(kit, kit.corner("tt"), config, netlist, netlist, "S", "Y", points, 1e-9, options,
                                  "select", {{{"A0", level}, {"A1", level}}});
    });
    std::cout << "  " << message << std::endl;
    expect_contains(message, std::string("S does not switch Y when ") + (level ? "A0&A1" : "!A0&!A1"));
  }
  EXPECT_FALSE(fs::exists(folder / "work")) << "a run started";
}

}  // namespace
