// Command-line numbers
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "support.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::testing::expect_contains;

const std::string kRoot = JIWEAR_SOURCE_DIR;

// Runs jiwear from the repository root
std::pair<int, std::string> run(const std::string& arguments) {
  return jiwear::testing::run_command("cd '" + kRoot + "' && '" + JIWEAR_BINARY + "' " + arguments);
}

std::string first_line(const std::string& text) { return text.substr(0, text.find('\n')); }

// Each command that takes --workers, with every other argument good enough to reach it
const std::vector<std::string> kWorkerCommands{
    "characterise --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 --out /nonexistent/char",
    "devices --kit kits/sky130hd.toml --corner tt --out /nonexistent/devices.json",
    "unseen --kit kits/sky130hd.toml --corner tt --points 2 --seed 1 --csv /nonexistent/unseen.csv",
    "duty-time --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 --arc A:Y --time 1e8 "
    "--reference 0.5=/nonexistent/reference.json --csv /nonexistent/duty_time.csv",
    "monte-carlo --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 --arc A:Y --samples 10 "
    "--seed 1 --duty 0.5 --time 1e8 --csv /nonexistent/monte_carlo.csv"};

TEST(CommandLine, BadWorkerCountsNameTheFlagAndTheValue) {
  for (const auto& command : kWorkerCommands)
    for (const std::string value : {"abc", "0", "1.5", "-2", "nan", ""}) {
      SCOPED_TRACE(command + " --workers '" + value + "'");
      auto [status, text] = run(command + " --workers '" + value + "'");
      std::cout << "  " << command.substr(0, command.find(' ')) << " --workers '" << value << "': exit " << status
                << ", " << first_line(text) << std::endl;
      EXPECT_EQ(status, 2);
      expect_contains(first_line(text), "--workers");
      expect_contains(first_line(text), "'" + value + "'");
    }
}

TEST(CommandLine, BadNumbersNameTheFlag) {
  const std::string delay =
      "delay --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 --related A --output Y --edge rise "
      "--char /nonexistent/char";
  struct Case {
    std::string arguments;
    std::string flag;
  };
  for (const Case& bad : {Case{delay + " --slew-ps 1O0 --load-ff 10 --duty 0.5 --time 1e8", "--slew-ps"},
                          Case{delay + " --slew-ps 100 --load-ff 10fF --duty 0.5 --time 1e8", "--load-ff"},
                          Case{delay + " --slew-ps 100 --load-ff 10 --duty half --time 1e8", "--duty"},
                          Case{delay + " --slew-ps 100 --load-ff 10 --duty 0.5 --time inf", "--time"},
                          Case{"sample --length 45 --width 1000 --duty 0.5 --time 1e8 --count 10 --seed 1.5", "--seed"},
                          Case{"sample --length 45 --width 1000 --duty 0.5 --time 1e8 --count 2.5 --seed 1", "--count"},
                          Case{"unseen --kit kits/sky130hd.toml --corner tt --points two --seed 1 --csv x.csv",
                               "--points"}}) {
    SCOPED_TRACE(bad.arguments);
    auto [status, text] = run(bad.arguments);
    std::cout << "  " << bad.flag << ": exit " << status << ", " << first_line(text) << std::endl;
    EXPECT_EQ(status, 2);
    expect_contains(first_line(text), bad.flag);
  }
}

TEST(CommandLine, DelayOnAnAgedCornerNamesItsFreshCorner) {
  auto [status, text] = run("delay --kit kits/sky130hd.toml --corner tt_aged --cell sky130_fd_sc_hd__nand3_2 "
                            "--related A --output Y --edge rise --slew-ps 100 --load-ff 10 --duty 0.5 --time 1e8");
  std::cout << "  exit " << status << ", " << first_line(text) << std::endl;
  EXPECT_EQ(status, 2);
  expect_contains(first_line(text), "corner tt_aged is aged");
  expect_contains(first_line(text), "fresh corner tt");
}

TEST(CommandLine, SampleEdgeCases) {
  const std::string stress = " --duty 0.5 --count 10 --chi-count 0 --seed 1";

  // a stress time of 0: zero shifts, and the chi-square test says why it cannot run
  auto [zero, zero_text] = run("sample --length 45 --width 1000 --duty 0.5 --time 0 --count 1000 --seed 1");
  std::cout << "  time 0: exit " << zero << ", " << zero_text.substr(zero_text.find("chi-square")) << std::endl;
  EXPECT_EQ(zero, 1);
  expect_contains(zero_text, "needs a non-zero variance");
  EXPECT_EQ(zero_text.find("jiwear characterise --kit"), std::string::npos);

  // sizes under 1 nm are refused in nm; 1 nm is taken
  for (std::string size : {"--length 0.9 --width 1000", "--length 150 --width 0.99"}) {
    auto [status, text] = run("sample " + size + stress + " --time 1e8");
    std::cout << "  " << size << ": exit " << status << ", " << first_line(text) << std::endl;
    EXPECT_EQ(status, 2);
    expect_contains(first_line(text), "nm is under 1 nm");
  }
  EXPECT_EQ(run("sample --length 1 --width 1000" + stress + " --time 1e8").first, 0);

  // 100,000 traps at most: 25,000 nm by 1000 nm holds exactly that at D = 4e-3 nm^-2
  EXPECT_EQ(run("sample --length 25000 --width 1000" + stress + " --time 1e8").first, 0);
  auto [many, many_text] = run("sample --length 25000 --width 1001" + stress + " --time 1e8");
  std::cout << "  one nm wider: exit " << many << ", " << first_line(many_text) << std::endl;
  EXPECT_EQ(many, 2);
  expect_contains(first_line(many_text), "traps on average");

  // fewer samples than the chi-square test takes names --count
  auto [few, few_text] = run("sample --length 45 --width 1000 --duty 0.5 --time 1e8 --count 2 --seed 1");
  std::cout << "  count 2: " << first_line(few_text) << std::endl;
  EXPECT_EQ(few, 2);
  expect_contains(first_line(few_text), "--count 2 is below the 1000 samples");
}

TEST(CommandLine, GoodWorkerCountIsTaken) {
  // the worker count is read, and the run fails later on the missing reference table
  auto [status, text] = run(kWorkerCommands[3] + " --workers 3");
  std::cout << "  exit " << status << ", " << first_line(text) << std::endl;
  EXPECT_EQ(status, 1);
  expect_contains(text, "/nonexistent/reference.json");
}

// Help, exit status and number forms

const std::vector<std::string> kCommands{"characterise", "jobs",   "slew-axis",  "axis-check",  "models",
                                         "liberty",      "shifts", "delay",      "bench",       "step-check",
                                         "unseen",       "duty-time", "monte-carlo", "devices", "sample"};

TEST(CommandLine, HelpOnEveryCommandExitsZero) {
  auto [status, text] = run("--help");
  EXPECT_EQ(status, 0) << text;
  for (const auto& command : kCommands) expect_contains(text, "  " + command + " ");
  for (const auto& command : kCommands) {
    SCOPED_TRACE(command);
    auto [help, help_text] = run(command + " --help");
    std::cout << "  " << command << " --help: exit " << help << ", " << help_text.substr(0, help_text.find('\n'))
              << std::endl;
    EXPECT_EQ(help, 0);
    expect_contains(help_text, "Usage: jiwear " + command + " [OPTIONS]");
    expect_contains(help_text, "--");
  }
}

TEST(CommandLine, UsageErrorsExitTwo) {
  const std::string sample = "sample --length 45 --width 1000 --duty 0.5 --time 1e8 --count 10 --chi-count 0 --seed 1";
  struct Case {
    std::string arguments, expected;
  };
  for (const Case& bad : {Case{"", "A subcommand is required"}, Case{"nocommand", "nocommand"},
                          Case{sample + " --colour red", "--colour"}, Case{sample + " extra", "extra"},
                          Case{"sample --length 45 --width 1000 --duty 0.5 --time 1e8 --count 10", "--seed"},
                          Case{sample + " --seed 2", "--seed"},
                          Case{"shifts --kit tests/cases/kit/calculator.toml --cell nokit_cell --duty 0.5 --time 1e8",
                               "has no cell nokit_cell"},
                          Case{"delay --kit tests/cases/kit/calculator.toml --corner nokit_corner --cell "
                               "sky130_fd_sc_hd__nand3_2 --related A --output Y --edge rise --slew-ps 100 --load-ff 10 "
                               "--duty 0.5 --time 1e8",
                               "has no corner nokit_corner"}}) {
    SCOPED_TRACE(bad.arguments);
    auto [status, text] = run(bad.arguments);
    std::cout << "  '" << bad.arguments.substr(0, 60) << "': exit " << status << ", " << first_line(text) << std::endl;
    EXPECT_EQ(status, 2);
    expect_contains(first_line(text), bad.expected);
    expect_contains(text, "--help");
  }
}

TEST(CommandLine, FailedRunExitsOne) {
  auto [status, text] = run("delay --kit tests/cases/kit/calculator.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 "
                            "--related A --output Y --edge rise --slew-ps 100 --load-ff 10 --duty 0.5 --time 1e8 "
                            "--char /nonexistent/char");
  std::cout << "  " << first_line(text) << std::endl;
  EXPECT_EQ(status, 1);
  expect_contains(first_line(text), "/nonexistent/char/tt/sky130_fd_sc_hd__nand3_2.json does not exist");
  EXPECT_EQ(text.find("--help"), std::string::npos);
}

TEST(CommandLine, NumbersInDecimalOrExponentFormOnly) {
  const std::string sample = "sample --width 1000 --duty 0.5 --time 1e8 --count 10 --chi-count 0 --seed 1 --length ";
  for (const std::string bad : {"0x10", "0x1p4", "1e", "1,5", "16nm", " 16", "infinity", "1e999"}) {
    SCOPED_TRACE(bad);
    auto [status, text] = run(sample + "'" + bad + "'");
    std::cout << "  --length '" << bad << "': exit " << status << ", " << first_line(text) << std::endl;
    EXPECT_EQ(status, 2);
    expect_contains(first_line(text), "--length is not a finite number in decimal or exponent form: '" + bad + "'");
  }
  for (const std::string good : {"16", "16.", "+16", "1.6e1", ".16E2", "1600e-2"}) {
    SCOPED_TRACE(good);
    auto [status, text] = run(sample + good);
    EXPECT_EQ(status, 0) << text;
    expect_contains(text, "L 16 nm");
  }
}

// A made-up cell on every command that takes one

const std::string kCalculatorKit = " --kit tests/cases/kit/calculator.toml";

class UnknownCell : public ::testing::TestWithParam<std::string> {};

TEST_P(UnknownCell, IsAUsageErrorNamingTheCell) {
  auto [status, text] = run(GetParam());
  std::cout << "  " << GetParam().substr(0, GetParam().find(' ')) << ": exit " << status << ", " << first_line(text)
            << std::endl;
  EXPECT_EQ(status, 2);
  expect_contains(first_line(text), "nokit_cell");
  expect_contains(text, "--help");
}

INSTANTIATE_TEST_SUITE_P(
    EveryCommand, UnknownCell,
    ::testing::Values(
        "characterise" + kCalculatorKit + " --corner tt --cell nokit_cell --out /nonexistent/char",
        "jobs" + kCalculatorKit + " --corner tt --cell nokit_cell",
        "models" + kCalculatorKit + " --corner tt --cell nokit_cell --out /nonexistent/char",
        "shifts" + kCalculatorKit + " --cell nokit_cell --duty 0.5 --time 1e8",
        "delay" + kCalculatorKit + " --corner tt --cell nokit_cell --related A --output Y --edge rise --slew-ps 100 "
            "--load-ff 10 --duty 0.5 --time 1e8 --char /nonexistent/char",
        "bench" + kCalculatorKit + " --corner tt --cell nokit_cell --related A --output Y --queries 10 "
            "--char /nonexistent/char",
        "step-check" + kCalculatorKit + " --corner tt --cell nokit_cell --char /nonexistent/char",
        "unseen" + kCalculatorKit + " --corner tt --cell nokit_cell --points 2 --seed 1 --csv /nonexistent/unseen.csv "
            "--char /nonexistent/char",
        "duty-time" + kCalculatorKit + " --corner tt --cell nokit_cell --arc A:Y --time 1e8 "
            "--reference 0.5=/nonexistent/reference.json --csv /nonexistent/duty_time.csv --char /nonexistent/char",
        "monte-carlo" + kCalculatorKit + " --corner tt --arc nokit_cell:A:Y --samples 10 --seed 1 --duty 0.5 "
            "--time 1e8 --csv /nonexistent/monte_carlo.csv --char /nonexistent/char",
        "monte-carlo" + kCalculatorKit + " --corner tt --cell nokit_cell --arc A:Y --samples 10 --seed 1 "
            "--duty 0.5 --time 1e8 --csv /nonexistent/monte_carlo.csv --char /nonexistent/char"));

// Transient log and written files

class CommandFiles : public jiwear::testing::FolderTest {
 protected:
  CommandFiles() : FolderTest("jiwear_command_files_") {}
};

TEST_F(CommandFiles, TransientLogInAMissingFolderFailsTheCommand) {
  const std::string sample = "sample --length 45 --width 1000 --duty 0.5 --time 1e8 --count 10 --chi-count 0 --seed 1";
  std::string missing = (folder / "missing" / "transients.log").string();
  auto [status, text] = jiwear::testing::run_command("cd '" + kRoot + "' && JIWEAR_TRANSIENT_LOG='" + missing + "' '" +
                                                     JIWEAR_BINARY + "' " + sample);
  std::cout << "  exit " << status << ", " << text.substr(text.rfind("jiwear sample")) << std::endl;
  EXPECT_EQ(status, 1);
  expect_contains(text, "cannot append to the transient log " + missing);

  // a log in a folder that exists gets the command's line
  std::string present = (folder / "transients.log").string();
  auto [good, good_text] = jiwear::testing::run_command("cd '" + kRoot + "' && JIWEAR_TRANSIENT_LOG='" + present +
                                                        "' '" + JIWEAR_BINARY + "' " + sample);
  EXPECT_EQ(good, 0) << good_text;
  std::ifstream log(present);
  std::string line;
  std::getline(log, line);
  EXPECT_EQ(line, "sample 0");
}

TEST_F(CommandFiles, ShiftsJsonIntoAMissingFolderIsWrittenAndOntoAFolderFails) {
  const std::string shifts =
      "shifts --kit tests/cases/kit/calculator.toml --cell sky130_fd_sc_hd__nand3_2 --duty 0.5 --time 1e8 --json ";
  std::string missing = (folder / "new" / "shifts.json").string();
  auto [status, text] = run(shifts + "'" + missing + "'");
  EXPECT_EQ(status, 0) << text;
  EXPECT_TRUE(fs::is_regular_file(missing));
  expect_contains(text, "wrote " + missing);

  auto [onto, onto_text] = run(shifts + "'" + folder.string() + "'");
  std::cout << "  onto a folder: exit " << onto << ", " << onto_text.substr(onto_text.rfind("jiwear")) << std::endl;
  EXPECT_EQ(onto, 1);
  expect_contains(onto_text, "cannot write " + folder.string() + ": it is a folder");
}

}  // namespace
