// Aged libraries and the delay query of a kit with two aged corners
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/committed.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/placed.hpp"
#include "jiwear/spice.hpp"
#include "support.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::testing::expect_contains;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kKit = "tests/cases/kit/aged_corners.toml";
const std::string kNand = "sky130_fd_sc_hd__nand3_2";
const std::string kOai = "sky130_fd_sc_hd__o21ai_1";
const std::string kRow = "omitted:tt:" + kNand + ":B:Y";

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Table with unequal corners
jiwear::Table ramp(double base_ps) {
  jiwear::Table table(3, std::vector<double>(3));
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 3; ++j) table[i][j] = (base_ps + 3.0 * i + 11.0 * j) * ps;
  return table;
}

jiwear::Kit test_kit() { return jiwear::read_kit(kRoot + "/" + kKit, kRoot); }

// A hand-made model of a kit cell: a group a transistor, and an arc from each input to the output with no shift
// response
jiwear::CellResult model_of(const std::string& name, const std::string& function) {
  jiwear::Kit kit = test_kit();
  const jiwear::CellConfig& config = kit.cell(name);
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, name), name, kit.flavours, kit.length_unit);
  jiwear::CellResult cell;
  cell.cell = name;
  cell.corner = "tt";
  cell.vdd = 1.8;
  cell.slews_s = {20 * ps, 100 * ps, 500 * ps};
  cell.loads_f = {1 * fF, 10 * fF, 50 * fF};
  cell.sensitivity_slews = {0, 2};
  cell.sensitivity_loads = {0, 2};
  for (const auto& device : netlist.transistors)
    cell.groups.push_back({device.name, device.type, device.gate, {device.name}, {device.width_nm}, device.model,
                           device.length_nm, device.width_nm, 0.45});
  double base = 60.0;
  for (const auto& pin : config.inputs) {
    jiwear::StateTables state;
    state.positive = false;
    state.fresh = {ramp(base), ramp(20.0), ramp(base - 10.0), ramp(15.0)};
    state.groups.assign(cell.groups.size(), jiwear::Sensitivity{});
    for (auto& response : state.groups) response.zero = true;
    jiwear::ArcResult arc;
    arc.related = pin;
    arc.output = config.outputs.front();
    arc.sense = "negative_unate";
    arc.states = {state};
    cell.arcs.push_back(arc);
    cell.capacitance[pin] = {2 * fF, 2.1 * fF};
    base += 15.0;
  }
  cell.functions = {{config.outputs.front(), function}};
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

std::string slurp(const fs::path& path) {
  std::ifstream file(path);
  return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

class AgedLibraries : public jiwear::testing::FolderTest {
 protected:
  AgedLibraries() : FolderTest("jiwear_aged_libraries_") {}

  void SetUp() override {
    FolderTest::SetUp();
    jiwear::Kit kit = test_kit();
    for (const auto& [name, function] : {std::pair{kNand, "!(A&B&C)"}, std::pair{kOai, "!((A1|A2)&B1)"}})
      jiwear::write_committed_model((folder / "char" / "tt" / (name + ".json")).string(), model_of(name, function),
                                    jiwear::model_digest(kit, kRoot + "/" + kKit, kit.corner("tt"), name),
                                    "aged-library test model, written by the test");
    pending = (folder / "pending").string();
    std::ofstream(pending) << "# Open items of the test\n"
                           << "arc:benchmark   not a row of omission\n"
                           << kRow << "  hand-made row: rise_transition shift 0.64 ps against 0.60 ps\n";
  }

  // runs jiwear from the repository root; stderr goes to its own file when one is named
  std::pair<int, std::string> run(const std::string& arguments, const std::string& errors = "") const {
    std::string command = "'" + std::string(JIWEAR_BINARY) + "' " + arguments;
    if (!errors.empty()) command = "{ " + command + " 2>'" + errors + "'; }";
    auto [status, text] = jiwear::testing::run_command("cd '" + kRoot + "' && " + command);
    std::cout << "  jiwear " << arguments.substr(0, arguments.find(' ')) << ": exit " << status << std::endl;
    return {status, text};
  }

  std::pair<int, std::string> liberty(const std::string& corner, const std::string& kit = kKit,
                                      const std::string& extra = "") const {
    return run("liberty --kit '" + kit + "' --corner " + corner + " --char '" + (folder / "char").string() +
               "' --out '" + library(corner) + "'" + extra);
  }

  std::pair<int, std::string> delay(const std::string& related, const std::string& extra,
                                    const std::string& errors = "", const std::string& kit = kKit) const {
    return run("delay --kit '" + kit + "' --corner tt --cell " + kNand + " --related " + related +
                   " --output Y --edge rise --slew-ps 100 --load-ff 10 --duty 1 --time 3.15576e8 --char '" +
                   (folder / "char").string() + "'" + extra,
               errors);
  }

  std::string library(const std::string& corner) const { return (folder / "lib" / (corner + ".lib")).string(); }

  // A copy of the test kit and its limits file in the test folder, each edited once
  std::string copy_kit(const std::string& name, const std::string& kit_from, const std::string& kit_to,
                       const std::string& limits_from = "", const std::string& limits_to = "") const {
    std::string limits = (folder / (name + ".limits.toml")).string();
    std::string limits_text = slurp(kRoot + "/tests/cases/kit/aged_corners.limits.toml");
    if (!limits_from.empty()) {
      EXPECT_NE(limits_text.find(limits_from), std::string::npos) << limits_from;
      limits_text.replace(limits_text.find(limits_from), limits_from.size(), limits_to);
    }
    std::ofstream(limits) << limits_text;
    std::string kit_text = slurp(kRoot + "/" + kKit);
    kit_text.replace(kit_text.find("tests/cases/kit/aged_corners.limits.toml"),
                     std::string("tests/cases/kit/aged_corners.limits.toml").size(), limits);
    if (!kit_from.empty()) {
      EXPECT_NE(kit_text.find(kit_from), std::string::npos) << kit_from;
      kit_text.replace(kit_text.find(kit_from), kit_from.size(), kit_to);
    }
    std::string kit = (folder / (name + ".toml")).string();
    std::ofstream(kit) << kit_text;
    return kit;
  }

  std::string pending;
};

bool holds_cell(const std::string& library, const std::string& cell) {
  return library.find("cell (" + cell + ")") != std::string::npos;
}

TEST_F(AgedLibraries, CellOfAListedArcIsLeftOutOfBothAgedLibrariesAndKeptInTheFreshOne) {
  for (const std::string corner : {"tt", "tt_aged", "tt_df1"}) {
    SCOPED_TRACE(corner);
    auto [status, text] = liberty(corner, kKit, " --pending '" + pending + "'");
    std::cout << text;
    ASSERT_EQ(status, 0) << text;
    std::string written = slurp(library(corner));
    EXPECT_TRUE(holds_cell(written, kOai));
    if (corner == "tt") {
      EXPECT_TRUE(holds_cell(written, kNand));
      EXPECT_NE(written.find("related_pin : \"B\";"), std::string::npos);
      EXPECT_EQ(text.find("left out"), std::string::npos);
      continue;
    }
    EXPECT_FALSE(holds_cell(written, kNand));
    expect_contains(text, "left out " + kNand + " B->Y of " + corner + ", listed in " + pending + " as " + kRow);
    expect_contains(text, "left out cell " + kNand + " of " + corner + ", because " + pending + " lists 1 of its 3 "
                          "timing groups");
    expect_contains(text, "with 1 cells, 1 left out");
  }

  // each aged library has its own stress
  expect_contains(slurp(library("tt_aged")), "duty factor of\n * 0.5 after 1e+08 s");
  expect_contains(slurp(library("tt_df1")), "duty factor of\n * 1 after 3.15576e+08 s");

  // without the row, the aged libraries keep the cell
  auto [status, text] = liberty("tt_df1");
  ASSERT_EQ(status, 0) << text;
  EXPECT_TRUE(holds_cell(slurp(library("tt_df1")), kNand));
}

TEST_F(AgedLibraries, CopiedKitWithItsOwnAgedCornerLeavesTheCellOut) {
  std::string kit = copy_kit("own_corner", "", "", "bti_duty = 1.0, bti_stress_s = 3.15576e8",
                             "bti_duty = 0.8, bti_stress_s = 1e9");
  auto [status, text] = liberty("tt_df1", kit, " --pending '" + pending + "'");
  std::cout << text;
  ASSERT_EQ(status, 0) << text;
  std::string written = slurp(library("tt_df1"));
  EXPECT_FALSE(holds_cell(written, kNand));
  EXPECT_TRUE(holds_cell(written, kOai));
  expect_contains(written, "duty factor of\n * 0.8 after 1e+09 s");
  expect_contains(text, "left out cell " + kNand + " of tt_df1");
}

TEST_F(AgedLibraries, DelayOfAListedArcPrintsItsRowOnStandardErrorAndAnswers) {
  std::string errors = (folder / "errors").string();
  auto [status, text] = delay("B", " --pending '" + pending + "'", errors);
  std::string said = slurp(errors);
  std::cout << said;
  EXPECT_EQ(status, 0) << text << said;
  expect_contains(said, kRow + "  hand-made row: rise_transition shift 0.64 ps against 0.60 ps");
  expect_contains(said, "leave this arc out");
  expect_contains(text, "aged_delay_ps ");
  EXPECT_EQ(text.find(kRow), std::string::npos);

  // an arc without a row answers with nothing on standard error
  auto [other, other_text] = delay("A", " --pending '" + pending + "'", errors);
  EXPECT_EQ(other, 0) << other_text;
  EXPECT_EQ(slurp(errors), "");
  expect_contains(other_text, "aged_delay_ps ");
}

TEST_F(AgedLibraries, DelayRefusesAMissingOrGarbledPendingFile) {
  struct Case {
    std::string text, expected;
  };
  for (const Case& bad : {Case{"", "cannot read"}, Case{"omitted:tt:" + kNand + ":B   too few fields\n", "line 1"},
                          Case{kRow + "\n", "gives no measured error"},
                          Case{"omitted:tt_aged:" + kNand + ":B:Y  keyed by the aged corner\n",
                               "names the aged corner tt_aged"}}) {
    SCOPED_TRACE(bad.expected);
    std::string file = (folder / "bad_pending").string();
    fs::remove(file);
    if (!bad.text.empty()) std::ofstream(file) << bad.text;
    auto [status, text] = delay("B", " --pending '" + file + "'");
    std::cout << "  " << text.substr(0, text.find('\n')) << std::endl;
    EXPECT_EQ(status, 1);
    expect_contains(text, bad.expected);
    EXPECT_EQ(text.find("aged_delay_ps"), std::string::npos);
  }

  // the liberty command refuses the aged corner's key too
  std::string file = (folder / "bad_pending").string();
  auto [status, text] = liberty("tt_aged", kKit, " --pending '" + file + "'");
  EXPECT_EQ(status, 1);
  expect_contains(text, "names the aged corner tt_aged");
}

TEST_F(AgedLibraries, StaleModelIsRefusedByDelayAndLiberty) {
  // one model path changed in a copy of the kit
  std::string kit = copy_kit("other_models", "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
                             "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice");
  auto [delay_status, delay_text] = delay("A", " --pending '" + pending + "'", "", kit);
  auto [liberty_status, liberty_text] = liberty("tt_aged", kit, " --pending '" + pending + "'");
  for (const auto& [status, text] : {std::pair{delay_status, delay_text}, std::pair{liberty_status, liberty_text}}) {
    std::cout << "  " << text.substr(0, text.find('\n')) << std::endl;
    EXPECT_EQ(status, 1) << text;
    expect_contains(text, "differ from those it was made from; run make characterise to refit it");
    expect_contains(text, "models input $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice");
    EXPECT_EQ(text.find("aged_delay_ps"), std::string::npos);
    EXPECT_EQ(text.find("wrote"), std::string::npos);
  }
  EXPECT_FALSE(fs::exists(library("tt_aged")));
}

TEST_F(AgedLibraries, CopyThatChangesMoreThanItsAgedCornersIsRefused) {
  std::vector<std::pair<std::string, std::string>> copies{
      {"fresh supply", copy_kit("fresh_supply", "", "", "name = \"tt\"\nprocess = \"tt\"\nvdd = 1.8",
                                "name = \"tt\"\nprocess = \"tt\"\nvdd = 1.75")},
      {"cell pins", copy_kit("cell_pins", "inputs = [\"A1\", \"A2\", \"B1\"]", "inputs = [\"A1\", \"B1\", \"A2\"]")},
      {"flavour", copy_kit("flavour", "model = \"sky130_fd_pr__pfet_01v8_hvt\"", "model = \"sky130_fd_pr__pfet_01v8\"")},
  };
  for (const auto& [name, kit] : copies) {
    SCOPED_TRACE(name);
    auto [status, text] = liberty("tt", kit);
    std::cout << "  " << name << ": " << text.substr(0, text.find('\n')) << std::endl;
    EXPECT_EQ(status, 1) << text;
    expect_contains(text, "run make characterise to refit it");
  }

  // the same copy with its aged corners alone changed is taken
  auto [status, text] = liberty("tt_aged", copy_kit("aged_only", "", "", "bti_duty = 0.5", "bti_duty = 0.6"));
  EXPECT_EQ(status, 0) << text;
}

// The README's steps for your own DF and stress time, run on a copy of the sky130 kit in the test folder
TEST_F(AgedLibraries, ReadmeStepsCopyTheKitWithOnlyItsAgedCornersChanged) {
  std::string readme = slurp(kRoot + "/README.md");
  std::size_t start = readme.find("    mkdir -p build/df1\n");
  ASSERT_NE(start, std::string::npos) << "the README has no steps for your own DF and stress time";
  std::size_t end = readme.find("\n\n", start);
  std::string steps = readme.substr(start, end - start);
  for (std::size_t at; (at = steps.find("build/df1")) != std::string::npos;)
    steps.replace(at, std::string("build/df1").size(), (folder / "df1").string());
  std::string liberty_step = steps.substr(steps.find("    build/cmake/jiwear liberty"));
  std::string copy_steps = steps.substr(0, steps.find("    build/cmake/jiwear liberty"));
  std::cout << copy_steps << std::endl;
  auto [copied, copy_text] = jiwear::testing::run_command("cd '" + kRoot + "' && set -e\n" + copy_steps);
  ASSERT_EQ(copied, 0) << copy_text;

  std::string copy = (folder / "df1" / "sky130hd.toml").string();
  jiwear::Kit original = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  jiwear::Kit kit = jiwear::read_kit(copy, kRoot);
  EXPECT_TRUE(jiwear::same_but_aged_corners(kit, original));
  const jiwear::CornerConfig& corner = kit.corner("tt_df1");
  EXPECT_EQ(*corner.bti_duty, 1.0);
  EXPECT_EQ(*corner.bti_stress_s, 3.15576e8);
  EXPECT_EQ(kit.corners.size(), original.corners.size() + 1);

  // the corner is taken, and the run stops at the models that make libs would have placed
  std::string command = liberty_step.substr(liberty_step.find("build/cmake/jiwear") + std::string("build/cmake/jiwear").size());
  for (std::size_t at; (at = command.find("\\\n")) != std::string::npos;) command.replace(at, 2, " ");
  auto [status, text] = run(command.substr(command.find("liberty")) + " --char '" + (folder / "none").string() + "'");
  std::cout << "  " << text << std::endl;
  EXPECT_EQ(status, 1);
  expect_contains(text, (folder / "none" / "tt" / kNand).string() + ".json does not exist");

  // another change to the copy reads differently
  kit.slew_axis->first_s *= 1.01;
  EXPECT_FALSE(jiwear::same_but_aged_corners(kit, original));
}

}  // namespace
