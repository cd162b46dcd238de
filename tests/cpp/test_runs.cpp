// Arc runs: section-only models, alter without reset, time step choice
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/shifted.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::ArcPoint;
using jiwear::PointResult;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

constexpr double ps = 1e-12;
const std::string kRoot = JIWEAR_SOURCE_DIR;

class ArcRuns : public jiwear::testing::FolderTest {
 protected:
  ArcRuns() : FolderTest("jiwear_arc_runs_") {}

  // the fixture netlist and its shifted twin at 0 V
  void prepare(const std::string& cell_name) {
    kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
    logic = folder / (cell_name + ".spice");
    fs::copy_file(kRoot + "/tests/fixtures/netlist/" + cell_name + ".extracted.spice", logic);
    cell = jiwear::read_subcircuit(logic.string(), cell_name, kit.flavours, kit.length_unit);
    shifted = folder / (cell_name + ".shifted.spice");
    jiwear::write_shifted_netlist(logic.string(), cell, {}, shifted.string(), "arc run test");
  }

  std::vector<PointResult> run(const std::string& related, const std::vector<ArcPoint>& points,
                               const jiwear::CharacteriseOptions& options, const std::string& stage) {
    return jiwear::simulate_arc_points(kit, kit.corner("tt"), kit.cell(cell.name), shifted.string(), logic.string(),
                                       related, "Y", points, 3e-9, options, stage);
  }

  jiwear::Kit kit;
  jiwear::Subcircuit cell;
  fs::path logic, shifted;
};

void expect_same(const PointResult& first, const PointResult& second, const std::string& label) {
  SCOPED_TRACE(label);
  std::cout << "  " << label << ": cell_rise " << first.delay_rise_s / ps << " and " << second.delay_rise_s / ps
            << " ps, cell_fall " << first.delay_fall_s / ps << " and " << second.delay_fall_s / ps << " ps"
            << std::endl;
  EXPECT_NEAR(first.delay_rise_s, second.delay_rise_s, 1e-6 * ps);
  EXPECT_NEAR(first.transition_rise_s, second.transition_rise_s, 1e-6 * ps);
  EXPECT_NEAR(first.delay_fall_s, second.delay_fall_s, 1e-6 * ps);
  EXPECT_NEAR(first.transition_fall_s, second.transition_fall_s, 1e-6 * ps);
}

// The tt section alone loads in a fraction of a second; the combined library reads every section's files.
TEST_F(ArcRuns, SectionOnlyLibraryGivesTheFullLibrarysDelaysAndSlews) {
  prepare("sky130_fd_sc_hd__nand3_2");
  std::vector<ArcPoint> points{{20 * ps, 2e-15, {}}, {400 * ps, 30e-15, {}}, {1200 * ps, 90e-15, {}}};
  jiwear::CharacteriseOptions options;
  options.workers = 1;
  options.work_folder = (folder / "work").string();
  auto section = run("A", points, options, "section");
  options.models = kit.models;
  auto full = run("A", points, options, "full");
  for (std::size_t p = 0; p < points.size(); ++p) expect_same(section[p], full[p], "point " + std::to_string(p));

  std::string text = jiwear::spice::read_text((folder / "work" / "models" / "sky130hd" / "tt.lib.spice").string());
  expect_contains(text, "Written by jiwear");
  EXPECT_EQ(text.find(".lib ss"), std::string::npos) << "another section was copied";
}

// Every run sets every gate source, so a run after a shifted one starts from the netlist's own state.
TEST_F(ArcRuns, ShiftedRunAfterUnshiftedInBothOrdersMatchesEachAlone) {
  prepare("sky130_fd_sc_hd__o21ai_1");
  std::map<std::string, double> every_source;
  for (const auto& device : cell.transistors) every_source[device.name] = 0.06;
  ArcPoint plain{30 * ps, 5e-15, {}}, aged{30 * ps, 5e-15, every_source};
  jiwear::CharacteriseOptions options;
  options.workers = 1;
  options.work_folder = (folder / "work").string();
  auto plain_alone = run("A1", {plain}, options, "plain")[0];
  auto aged_alone = run("A1", {aged}, options, "aged")[0];
  auto plain_first = run("A1", {plain, aged}, options, "plain_first");
  auto aged_first = run("A1", {aged, plain}, options, "aged_first");
  expect_same(plain_first[0], plain_alone, "unshifted first");
  expect_same(plain_first[1], aged_alone, "shifted after unshifted");
  expect_same(aged_first[0], aged_alone, "shifted first");
  expect_same(aged_first[1], plain_alone, "unshifted after shifted");
  EXPECT_GT(aged_alone.delay_rise_s - plain_alone.delay_rise_s, 1 * ps) << "the shift did not reach the deck";
}

TEST(SectionLibrary, CopiesOneSectionWithAbsoluteIncludes) {
  fs::path folder = fs::temp_directory_path() / ("jiwear_section_library_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  fs::path library = folder / "corners.lib";
  {
    std::ofstream out(library);
    out << "* two sections\n.lib fast\n.include fast.spice\n.endl fast\n"
        << ".LIB slow\n.param corner=2\n.inc \"models/slow.spice\"\n.lib other.lib base\n.ENDL slow\n";
  }
  std::string text = jiwear::section_library_text(library.string(), "slow");
  std::cout << text;
  expect_contains(text, ".inc \"" + (folder / "models" / "slow.spice").string() + "\"");
  expect_contains(text, ".lib \"" + (folder / "other.lib").string() + "\" base");
  expect_contains(text, ".param corner=2");
  EXPECT_EQ(text.find("fast.spice"), std::string::npos);

  // a missing section, an unclosed one and an include without a path fail
  expect_contains(failure_of([&] { jiwear::section_library_text(library.string(), "typical"); }), "no section typical");
  {
    std::ofstream out(library);
    out << ".lib tt\n.include a.spice\n";
  }
  expect_contains(failure_of([&] { jiwear::section_library_text(library.string(), "tt"); }), "has no .endl");
  {
    std::ofstream out(library);
    out << ".lib tt\n.include\n.endl tt\n";
  }
  expect_contains(failure_of([&] { jiwear::section_library_text(library.string(), "tt"); }), "unread .include");
  EXPECT_THROW(jiwear::section_library_text((folder / "absent.lib").string(), "tt"), std::runtime_error);
  fs::remove_all(folder);
}

jiwear::StepTrial trial(double max_step_ps, double worst_ps, long iterations) {
  return {jiwear::TimeStep{max_step_ps * ps}, worst_ps * ps, "A cell_rise at 10 ps, 0.5 fF", iterations};
}

TEST(TimeStepChoice, CheapestWithinTheBoundInBothOrders) {
  auto coarse = trial(5, 0.09, 100), fine = trial(2, 0.04, 250);
  for (bool coarse_first : {true, false}) {
    SCOPED_TRACE(coarse_first ? "coarse first" : "fine first");
    auto trials = coarse_first ? std::vector<jiwear::StepTrial>{coarse, fine} : std::vector<jiwear::StepTrial>{fine, coarse};
    EXPECT_EQ(jiwear::cheapest_within(trials, 0.1 * ps).setting.max_step_s, 5 * ps);
  }
}

TEST(TimeStepChoice, SettingJustPastTheBoundIsRejected) {
  auto cheap_miss = trial(5, 0.1001, 100), dear_pass = trial(2, 0.0999, 250);
  for (bool miss_first : {true, false}) {
    SCOPED_TRACE(miss_first ? "miss first" : "pass first");
    auto trials =
        miss_first ? std::vector<jiwear::StepTrial>{cheap_miss, dear_pass} : std::vector<jiwear::StepTrial>{dear_pass, cheap_miss};
    EXPECT_EQ(jiwear::cheapest_within(trials, 0.1 * ps).setting.max_step_s, 2 * ps);
  }
}

TEST(TimeStepChoice, NoSettingWithinTheBoundOrAGarbledTrialFails) {
  std::string message = failure_of([] { jiwear::cheapest_within({trial(5, 0.3, 100), trial(2, 0.11, 250)}, 0.1 * ps); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "no time step setting within 0.1 ps");
  EXPECT_THROW(jiwear::cheapest_within({trial(5, 0.0 / 0.0, 100)}, 0.1 * ps), std::runtime_error);
  EXPECT_THROW(jiwear::cheapest_within({trial(5, 0.05, 0)}, 0.1 * ps), std::runtime_error);
  EXPECT_THROW(jiwear::cheapest_within({}, 0.1 * ps), std::runtime_error);
}

}  // namespace
