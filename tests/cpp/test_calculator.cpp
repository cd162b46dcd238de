// Calculator and jiwear delay
#include <gtest/gtest.h>

#include "support.hpp"

#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "jiwear/calculator.hpp"
#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/stress.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::testing::expect_contains;
using jiwear::testing::FolderTest;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kKit = "tests/cases/kit/calculator.toml";
const std::string kCell = "sky130_fd_sc_hd__nand3_2";
const std::string kFits = kRoot + "/tests/cases/arc_model/sky130hd_tt_fits.json";

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

const std::vector<double> kSlews{20 * ps, 100 * ps, 500 * ps};
const std::vector<double> kLoads{1 * fF, 10 * fF, 50 * fF};

// Table with unequal corners: base plus a slope in slew and a larger one in load
jiwear::Table ramp(double base_ps) {
  jiwear::Table table(kSlews.size(), std::vector<double>(kLoads.size()));
  for (std::size_t i = 0; i < kSlews.size(); ++i)
    for (std::size_t j = 0; j < kLoads.size(); ++j) table[i][j] = (base_ps + 3.0 * i + 11.0 * j) * ps;
  return table;
}

// Side state B=1, C=1 with the given fresh delays, no shift response
jiwear::StateTables state_of(double rise_ps, double fall_ps, std::size_t groups) {
  jiwear::StateTables state;
  state.side = {{"B", true}, {"C", true}};
  state.positive = false;
  state.fresh = {ramp(rise_ps), ramp(20.0), ramp(fall_ps), ramp(15.0)};
  state.groups.assign(groups, jiwear::Sensitivity{});
  for (auto& response : state.groups) response.zero = true;
  return state;
}

jiwear::Kit test_kit() { return jiwear::read_kit(kRoot + "/" + kKit, kRoot); }

// nand3_2 model with one arc A to Y of the two given states, in that order
jiwear::CellResult model_of(const std::vector<jiwear::StateTables>& states) {
  jiwear::Kit kit = test_kit();
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
  jiwear::CellResult cell;
  cell.cell = kCell;
  cell.corner = "tt";
  cell.vdd = 1.8;
  cell.slews_s = kSlews;
  cell.loads_f = kLoads;
  cell.sensitivity_slews = {0, 2};
  cell.sensitivity_loads = {0, 2};
  cell.groups = jiwear::transistor_groups(netlist, kFits);
  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  arc.sense = "negative_unate";
  arc.states = states;
  cell.arcs = {arc};
  cell.capacitance = {{"A", {2 * fF, 2 * fF}}};
  cell.functions = {{"Y", "!(A&B&C)"}};
  cell.worst_between_points_pct = 1.0;
  cell.worst_between_points_ps = 1.0;
  cell.worst_between_points_of_bound = 0.5;
  cell.worst_between_points_at = "hand-made model";
  cell.transients = 0;
  cell.settle_loads_f = {1 * fF, 50 * fF};
  cell.settle_transitions_s = {10 * ps, 200 * ps};
  jiwear::set_liberty_tables(cell, std::vector<double>(cell.groups.size(), 0.0));
  return cell;
}

std::size_t nand3_groups() {
  jiwear::Kit kit = test_kit();
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
  return jiwear::transistor_groups(netlist, kFits).size();
}

class CalculatorTest : public FolderTest {
 protected:
  CalculatorTest() : FolderTest("jiwear_calculator_") {}

  // writes the model where the calculator and jiwear delay look for it
  void write_model(const jiwear::CellResult& cell) {
    fs::create_directories(folder / "tt");
    std::ofstream file(folder / "tt" / (kCell + ".json"));
    file << jiwear::to_json(cell).dump(1) << "\n";
  }

  jiwear::Answer ask(bool rising, double slew, double load) {
    jiwear::Kit kit = test_kit();
    jiwear::Calculator calculator(kit, kit.corner("tt"), folder.string());
    return calculator.answer({kCell, "A", "Y", rising, slew, load, 0.5, 1e8, true});
  }

  // runs jiwear delay from the repository root; returns its exit status and what it printed
  std::pair<int, std::string> delay_command(const std::string& edge, double slew_ps, double load_ff) {
    std::ostringstream command;
    command << "cd '" << kRoot << "' && '" << JIWEAR_BINARY << "' delay --kit " << kKit << " --corner tt --cell "
            << kCell << " --related A --output Y --edge " << edge << " --slew-ps " << std::setprecision(17) << slew_ps
            << " --load-ff " << load_ff << " --duty 0.5 --time 1e8 --char '" << folder.string() << "'";
    return jiwear::testing::run_command(command.str());
  }
};

double printed(const std::string& output, const std::string& key) {
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(key + " ", 0) == 0) return std::stod(line.substr(key.size() + 1));
  throw std::runtime_error("jiwear delay printed no " + key + ": " + output);
}

TEST_F(CalculatorTest, SlowestOfTwoSideStatesInBothOrders) {
  // state one is slower rising (100 against 80 ps), state two slower falling (70 against 50 ps)
  std::size_t groups = nand3_groups();
  for (bool one_first : {true, false}) {
    SCOPED_TRACE(one_first ? "one first" : "two first");
    jiwear::StateTables one = state_of(100.0, 50.0, groups), two = state_of(80.0, 70.0, groups);
    two.side = {{"B", true}, {"C", false}};
    write_model(model_of(one_first ? std::vector<jiwear::StateTables>{one, two}
                                   : std::vector<jiwear::StateTables>{two, one}));

    // off the grid in both axes, in the last interval: 300 ps is halfway, 30 fF halfway
    jiwear::Answer rise = ask(true, 300 * ps, 30 * fF);
    jiwear::Answer fall = ask(false, 300 * ps, 30 * fF);
    std::cout << "  rise " << rise.fresh_delay_s / ps << " ps, fall " << fall.fresh_delay_s / ps << " ps" << std::endl;
    // base + 3 x 1.5 + 11 x 1.5
    EXPECT_NEAR(rise.fresh_delay_s, (100.0 + 4.5 + 16.5) * ps, 1e-6 * ps);
    EXPECT_NEAR(fall.fresh_delay_s, (70.0 + 4.5 + 16.5) * ps, 1e-6 * ps);

    auto [status_rise, text_rise] = delay_command("rise", 300.0, 30.0);
    auto [status_fall, text_fall] = delay_command("fall", 300.0, 30.0);
    ASSERT_EQ(status_rise, 0) << text_rise;
    ASSERT_EQ(status_fall, 0) << text_fall;
    EXPECT_NEAR(printed(text_rise, "fresh_delay_ps"), 121.0, 1e-3);
    EXPECT_NEAR(printed(text_fall, "fresh_delay_ps"), 91.0, 1e-3);
  }
}

TEST_F(CalculatorTest, QueryJustPastEachAxisEndIsRefused) {
  std::size_t groups = nand3_groups();
  write_model(model_of({state_of(100.0, 50.0, groups)}));
  const double past = 1e-6;
  struct Probe {
    std::string label;
    double slew, load;
  };
  for (const Probe& probe : {Probe{"slew below", kSlews.front() * (1 - past), 10 * fF},
                             Probe{"slew above", kSlews.back() * (1 + past), 10 * fF},
                             Probe{"load below", 100 * ps, kLoads.front() * (1 - past)},
                             Probe{"load above", 100 * ps, kLoads.back() * (1 + past)}}) {
    SCOPED_TRACE(probe.label);
    std::string message = jiwear::testing::any_failure_of([&] { ask(true, probe.slew, probe.load); });
    std::cout << "  calculator, " << probe.label << ": " << message << std::endl;
    expect_contains(message, "outside");

    auto [status, text] = delay_command("rise", probe.slew / ps, probe.load / fF);
    std::cout << "  jiwear delay, " << probe.label << ": exit " << status << ", " << text.substr(0, text.find('\n'))
              << std::endl;
    EXPECT_NE(status, 0);
    expect_contains(text, "outside");
  }

  // the ends themselves are answered
  EXPECT_NO_THROW(ask(true, kSlews.back(), kLoads.back()));
  EXPECT_EQ(delay_command("fall", kSlews.front() / ps, kLoads.front() / fF).first, 0);
}

TEST_F(CalculatorTest, ShiftJustPastVddMinusVthIsRefused) {
  jiwear::Kit kit = test_kit();
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
  std::map<std::string, double> means;
  for (const auto& row : jiwear::transistor_shifts(netlist, kit.supplies, {"A", "B", "C"}, 0.5, 1e8))
    means[row.device->name] = row.moments.mean_mv * 1e-3;

  std::size_t groups = nand3_groups();
  jiwear::CellResult cell = model_of({state_of(100.0, 50.0, groups)});
  std::size_t pull_up = cell.groups.size();
  for (std::size_t g = 0; g < cell.groups.size(); ++g)
    if (cell.groups[g].gate == "A" && cell.groups[g].type == jiwear::DeviceType::pmos) pull_up = g;
  ASSERT_LT(pull_up, cell.groups.size());
  double shift = jiwear::group_shifts(cell, means)[pull_up];
  std::cout << "  " << cell.groups[pull_up].name << " shift at DF 0.5 after 1e8 s: " << shift * 1e3 << " mV"
            << std::endl;

  // headroom just above the shift is answered, just below it refused
  cell.groups[pull_up].vth_v = cell.vdd - shift - 1e-7;
  write_model(cell);
  EXPECT_NO_THROW(ask(true, 100 * ps, 10 * fF));
  EXPECT_EQ(delay_command("rise", 100.0, 10.0).first, 0);

  cell.groups[pull_up].vth_v = cell.vdd - shift + 1e-7;
  write_model(cell);
  std::string message = jiwear::testing::failure_of([&] { ask(true, 100 * ps, 10 * fF); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, cell.groups[pull_up].name);
  expect_contains(message, "Vdd - Vth");
  auto [status, text] = delay_command("rise", 100.0, 10.0);
  EXPECT_NE(status, 0);
  expect_contains(text, "Vdd - Vth");
}

}  // namespace
