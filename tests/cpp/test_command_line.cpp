// Command-line numbers
#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "support.hpp"

namespace {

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

}  // namespace
