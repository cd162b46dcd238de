// Phase files of a characterisation and the job list
#include <gtest/gtest.h>

#include "support.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/characterise.hpp"
#include "jiwear/committed.hpp"
#include "jiwear/phases.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::CellSetup;
using jiwear::CellSweep;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

const std::string kRoot = JIWEAR_SOURCE_DIR;

std::pair<int, std::string> run(const std::string& arguments) {
  return jiwear::testing::run_command("cd '" + kRoot + "' && '" + JIWEAR_BINARY + "' " + arguments);
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

CellSetup small_setup() {
  CellSetup setup;
  setup.cell = "sky130_fd_sc_hd__o21ai_1";
  setup.corner = "tt";
  setup.arcs = {"A1->Y A2=0 B1=1"};
  setup.slews_s = {1.0 / 3.0 * 1e-11, 1.5e-9};
  setup.loads_f = {0.5e-15, 0.1 / 7.0 * 1e-12};
  setup.settle_loads_f = {0.5e-15, 1e-15};
  setup.settle_transitions_s = {2e-11, 3e-11};
  setup.time_step_points = {{setup.slews_s[0], setup.loads_f[0]}};
  setup.time_step_trials = {{jiwear::TimeStep{}, 0.07e-12, "A1 cell_rise at 12.4 ps, 0.5 fF", 1234}};
  setup.worst_between_points_of_bound = 0.5;
  setup.transients = 10;
  setup.iterations = 1234;
  setup.runs = nlohmann::json::array(
      {{0, setup.slews_s[0], setup.loads_f[0], 0, 1.0 / 3.0 * 1e-11, 2e-11, nullptr, nullptr, 1e-15, nullptr}});
  return setup;
}

// setup and sweep files

TEST(PhaseFiles, SetupRoundTripsExactly) {
  CellSetup setup = small_setup();
  std::string text = jiwear::to_json(setup).dump();
  CellSetup back = jiwear::cell_setup_from_json(nlohmann::json::parse(text));
  std::cout << "  " << text.substr(0, 120) << "..." << std::endl;
  EXPECT_EQ(back.slews_s, setup.slews_s);
  EXPECT_EQ(back.loads_f, setup.loads_f);
  EXPECT_EQ(back.runs, setup.runs);
  EXPECT_TRUE(back.runs[0][6].is_null());
  EXPECT_EQ(back.time_step_trials.size(), 1u);
  EXPECT_EQ(jiwear::to_json(back).dump(), text);
}

TEST(PhaseFiles, GarbledSetupFails) {
  nlohmann::json good = jiwear::to_json(small_setup());
  auto broken = [&](const std::function<void(nlohmann::json&)>& change) {
    nlohmann::json copy = good;
    change(copy);
    return failure_of([&] { jiwear::cell_setup_from_json(copy); });
  };
  expect_contains(broken([](nlohmann::json& j) { j["phase"] = "sweep"; }), "not a setup file");
  expect_contains(broken([](nlohmann::json& j) { j.erase("loads_f"); }), "setup does not parse");
  expect_contains(broken([](nlohmann::json& j) { j["slews_s"] = {1e-11}; }), "fewer than two points");
  expect_contains(broken([](nlohmann::json& j) { j["runs"] = "none"; }), "no runs");
  expect_contains(broken([](nlohmann::json& j) { j["time_step"]["max_step_s"] = -1; }), "is not a setting");
}

TEST(PhaseFiles, SweepRoundTripsAndGarbledSweepFails) {
  CellSweep sweep{"sky130_fd_sc_hd__o21ai_1", "tt", {"A1"}, 5, 600, nlohmann::json::array()};
  CellSweep back = jiwear::cell_sweep_from_json(jiwear::to_json(sweep));
  EXPECT_EQ(back.related, sweep.related);
  EXPECT_EQ(back.iterations, 600);

  nlohmann::json no_pin = jiwear::to_json(sweep);
  no_pin["related"] = nlohmann::json::array();
  expect_contains(failure_of([&] { jiwear::cell_sweep_from_json(no_pin); }), "names no input");
  nlohmann::json setup = jiwear::to_json(small_setup());
  expect_contains(failure_of([&] { jiwear::cell_sweep_from_json(setup); }), "not a sweep file");
}

// job list

TEST(JobList, PrintsThreePhasesInOrder) {
  auto [status, text] = run("jobs --kit tests/cases/kit/calculator.toml --corner tt --jiwear build/cmake/jiwear");
  std::cout << text;
  ASSERT_EQ(status, 0) << text;
  std::vector<std::string> lines = lines_of(text);

  // the test kit's one cell of three inputs: a setup, three sweeps, an assembly and three phase headers
  ASSERT_EQ(lines.size(), 8u);
  EXPECT_EQ(lines[0].rfind("# phase setup", 0), 0u);
  EXPECT_EQ(lines[2].rfind("# phase sweep", 0), 0u);
  EXPECT_EQ(lines[6].rfind("# phase assemble", 0), 0u);
  expect_contains(lines[3], "--cell sky130_fd_sc_hd__nand3_2 --phase sweep --related A ");
  expect_contains(lines[5], "--phase sweep --related C ");
  expect_contains(lines[7], "--phase assemble");
  for (std::size_t k : {1u, 3u, 4u, 5u, 7u}) EXPECT_EQ(lines[k].rfind("build/cmake/jiwear characterise ", 0), 0u);
}

TEST(JobList, OnePhaseHasNoHeaders) {
  auto [status, text] = run("jobs --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__o21ai_1 --phase sweep "
                            "--workers 2");
  std::cout << text;
  ASSERT_EQ(status, 0) << text;
  std::vector<std::string> lines = lines_of(text);
  ASSERT_EQ(lines.size(), 3u);
  for (const auto& line : lines) {
    expect_contains(line, "--phase sweep --related ");
    expect_contains(line, "--workers 2");
  }
}

TEST(JobList, RefusesWhatALineCannotCarry) {
  auto [aged, aged_text] = run("jobs --kit kits/sky130hd.toml --corner tt_aged");
  EXPECT_EQ(aged, 2);
  expect_contains(aged_text, "aged");
  auto [phase, phase_text] = run("jobs --kit kits/sky130hd.toml --corner tt --phase fit");
  EXPECT_EQ(phase, 2);
  expect_contains(phase_text, "--phase must be");
  auto [space, space_text] = run("jobs --kit kits/sky130hd.toml --corner tt --work 'build/my work'");
  std::cout << "  " << space_text.substr(0, space_text.find('\n')) << std::endl;
  EXPECT_EQ(space, 2);
  expect_contains(space_text, "'build/my work'");
}

TEST(JobList, UnknownCellPrintsNoLine) {
  auto [status, text] = run("jobs --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 "
                            "--cell nokit_cell --phase setup");
  std::cout << "  " << text;
  EXPECT_EQ(status, 2);
  EXPECT_EQ(text.find("--phase setup --work"), std::string::npos);
  expect_contains(text, "nokit_cell");
}

// Phase files tied to their inputs, on the calculator's test kit, whose netlist is a committed fixture

const std::string kKit = "tests/cases/kit/calculator.toml";
const std::string kCell = "sky130_fd_sc_hd__nand3_2";

class PhaseInputs : public jiwear::testing::FolderTest {
 protected:
  PhaseInputs() : FolderTest("jiwear_phase_inputs_") {}

  jiwear::Kit kit() const { return jiwear::read_kit(kRoot + "/" + kKit, kRoot); }
  std::vector<jiwear::DigestEntry> inputs() const {
    jiwear::Kit test_kit = kit();
    return jiwear::model_digest(test_kit, kRoot + "/" + kKit, test_kit.corner("tt"), kCell);
  }
  jiwear::PhaseFiles files() const { return jiwear::phase_files(folder.string(), kit().corner("tt"), kCell); }
  CellSetup setup() const {
    CellSetup made = small_setup();
    made.cell = kCell;
    return made;
  }
  std::pair<int, std::string> phase(const std::string& arguments) const {
    return run("characterise --kit " + kKit + " --corner tt --cell " + kCell + " " + arguments + " --work " +
               folder.string() + " --out " + (folder / "out").string());
  }
};

TEST_F(PhaseInputs, AssemblyWithoutASweepFileNamesIt) {
  jiwear::write_setup_file(files().setup(), setup(), inputs());
  auto [status, text] = phase("--phase assemble");
  std::cout << text;
  EXPECT_EQ(status, 1);
  expect_contains(text, "sweep_A.json does not exist");
  EXPECT_FALSE(fs::exists(folder / "out"));
}

TEST_F(PhaseInputs, SetupFromOtherInputsIsRefused) {
  std::vector<jiwear::DigestEntry> other = inputs();
  for (auto& entry : other)
    if (entry.input == "netlist") entry.sha256 = jiwear::sha256_of_text("an earlier extraction");
  jiwear::write_setup_file(files().setup(), setup(), other);

  std::string message = failure_of([&] { jiwear::read_setup_file(files().setup(), inputs()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, files().setup() + " was made from other inputs than the current ones");
  expect_contains(message, "netlist input tests/fixtures/netlist/" + kCell + ".extracted.spice has changed");

  for (const std::string arguments : {"--phase sweep --related A", "--phase assemble"}) {
    auto [status, text] = phase(arguments);
    std::cout << "  " << arguments << ": exit " << status << ", " << text.substr(0, text.find('\n', 200)) << std::endl;
    EXPECT_EQ(status, 1);
    expect_contains(text, "setup.json was made from other inputs than the current ones");
  }
}

TEST_F(PhaseInputs, SetupFromTheCurrentInputsIsRead) {
  jiwear::write_setup_file(files().setup(), setup(), inputs());
  jiwear::SetupFile read = jiwear::read_setup_file(files().setup(), inputs());
  EXPECT_EQ(read.setup.cell, kCell);
  EXPECT_EQ(read.sha256, jiwear::sha256_of_file(files().setup()));
}

TEST_F(PhaseInputs, SetupWithoutInputsIsRefused) {
  fs::create_directories(files().folder);
  std::ofstream(files().setup()) << jiwear::to_json(setup()).dump();
  std::string message = failure_of([&] { jiwear::read_setup_file(files().setup(), inputs()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, files().setup() + " names no inputs that it was made from");
}

TEST_F(PhaseInputs, SweepFromAnotherSetupIsRefused) {
  jiwear::write_setup_file(files().setup(), setup(), inputs());
  jiwear::SetupFile current = jiwear::read_setup_file(files().setup(), inputs());
  CellSweep sweep{kCell, "tt", {"A"}, 5, 600, nlohmann::json::array()};
  jiwear::write_sweep_file(files().sweep("A"), sweep, jiwear::sha256_of_text("an earlier setup.json"));

  std::string message = failure_of([&] { jiwear::read_sweep_file(files().sweep("A"), files().setup(), current); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, files().sweep("A") + " was made from another " + files().setup());

  auto [status, text] = phase("--phase assemble");
  std::cout << "  " << text.substr(0, text.find('\n', 200)) << std::endl;
  EXPECT_EQ(status, 1);
  expect_contains(text, "sweep_A.json was made from another");
  expect_contains(text, "setup.json than the one there now");

  // the sweep of the setup there now is read
  jiwear::write_sweep_file(files().sweep("A"), sweep, current.sha256);
  EXPECT_EQ(jiwear::read_sweep_file(files().sweep("A"), files().setup(), current).related, sweep.related);
}

TEST_F(PhaseInputs, SweepWithoutItsSetupDigestIsRefused) {
  jiwear::write_setup_file(files().setup(), setup(), inputs());
  jiwear::SetupFile current = jiwear::read_setup_file(files().setup(), inputs());
  std::ofstream(files().sweep("A")) << jiwear::to_json(CellSweep{kCell, "tt", {"A"}, 5, 600, nlohmann::json::array()});
  std::string message = failure_of([&] { jiwear::read_sweep_file(files().sweep("A"), files().setup(), current); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "names no setup file that it was made from");
}

TEST(JobList, SweepWithoutItsSetupFails) {
  fs::path work = fs::temp_directory_path() / "jiwear_phases_missing_setup";
  fs::remove_all(work);
  auto [status, text] = run("characterise --kit tests/cases/kit/calculator.toml --corner tt --cell "
                            "sky130_fd_sc_hd__nand3_2 --phase sweep --related A --work " + work.string());
  std::cout << text;
  EXPECT_EQ(status, 1);
  expect_contains(text, "setup.json does not exist");
  auto [related, related_text] = run("characterise --kit kits/sky130hd.toml --corner tt --phase setup --related A1");
  EXPECT_EQ(related, 2);
  expect_contains(related_text, "--related belongs to --phase sweep");
}

}  // namespace
