// Slew axis search, check and kit storage tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "jiwear/kit.hpp"
#include "jiwear/slew_axis.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::EdgeTransition;
using jiwear::Kit;
using jiwear::SlewAxis;
using jiwear::SlewAxisSearch;
using jiwear::fastest_transition;
using jiwear::read_kit;
using jiwear::round_down_significant;
using jiwear::search_slew_axis;
using jiwear::slew_axis_margins;
using jiwear::slew_axis_misses;
using jiwear::write_slew_axis;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

const std::string kRoot = JIWEAR_SOURCE_DIR;
constexpr double kPs = 1e-12;
const double kNaN = std::numeric_limits<double>::quiet_NaN();
const std::string kMarker = "# Written by make characterise (jiwear slew-axis)";

std::string case_path(const std::string& name) { return kRoot + "/tests/cases/kit/" + name; }

std::string read_text(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

// Text without the [slew_axis] block: from its marker line through its last_s line.
std::string without_block(const std::string& text) {
  std::size_t start = text.find(kMarker);
  std::size_t last = text.find("last_s = ", start);
  if (start == std::string::npos || last == std::string::npos) throw std::runtime_error("no [slew_axis] block in:\n" + text);
  return text.substr(0, start) + text.substr(text.find('\n', last) + 1);
}

// A chain of one inverter-like cell: transition = intercept + gain x input slew, the fall edge a little slower.
std::vector<EdgeTransition> linear_cell(const std::string& cell, double intercept_s, double gain, double input_s) {
  return {{cell, "A to Y", "rise", intercept_s + gain * input_s},
          {cell, "A to Y", "fall", 1.2 * intercept_s + gain * input_s}};
}

std::vector<EdgeTransition> joined(std::vector<EdgeTransition> first, const std::vector<EdgeTransition>& second) {
  first.insert(first.end(), second.begin(), second.end());
  return first;
}

void print_search(const SlewAxisSearch& search) {
  std::cout << "  " << search.rounds.size() << " rounds, axis start " << search.first_s / kPs << " ps, "
            << jiwear::slew_axis_note(search) << std::endl;
}

// fastest transition

TEST(SlewAxisFastest, PicksTheFasterCellInBothOrders) {
  std::vector<EdgeTransition> slow_first = {{"slow", "A to Y", "rise", 30 * kPs}, {"slow", "A to Y", "fall", 25 * kPs},
                                            {"fast", "A to Y", "rise", 18 * kPs}, {"fast", "A to Y", "fall", 21 * kPs}};
  std::vector<EdgeTransition> fast_first = {slow_first[2], slow_first[3], slow_first[0], slow_first[1]};
  for (const auto& rows : {slow_first, fast_first}) {
    const EdgeTransition& fastest = fastest_transition(rows);
    std::cout << "  first row " << rows.front().cell << ": fastest " << fastest.cell << " " << fastest.edge << " "
              << fastest.transition_s / kPs << " ps" << std::endl;
    EXPECT_EQ(fastest.cell, "fast");
    EXPECT_EQ(fastest.edge, "rise");
    EXPECT_EQ(fastest.transition_s, 18 * kPs);
  }
}

TEST(SlewAxisFastest, FirstOfEqualValues) {
  std::vector<EdgeTransition> rows = {{"one", "A to Y", "fall", 20 * kPs},
                                      {"two", "A to Y", "rise", 12 * kPs},
                                      {"three", "B to Y, A=1", "fall", 12 * kPs}};
  EXPECT_EQ(fastest_transition(rows).cell, "two");
  EXPECT_EQ(&fastest_transition(rows), &rows[1]);
}

TEST(SlewAxisFastest, GarbledRowsThrow) {
  std::string empty = failure_of([] { fastest_transition({}); });
  std::cout << "  empty: " << empty << std::endl;
  for (double bad : {kNaN, std::numeric_limits<double>::infinity(), 0.0, -5 * kPs}) {
    std::vector<EdgeTransition> rows = {{"good", "A to Y", "rise", 20 * kPs}, {"bad_cell", "A to Y, B=1", "fall", bad}};
    std::string message = failure_of([&] { fastest_transition(rows); });
    std::cout << "  " << bad << ": " << message << std::endl;
    expect_contains(message, "bad_cell A to Y, B=1 fall");
  }
}

// rounding

TEST(SlewAxisRounding, ThreeSignificantDigitsNeverUp) {
  struct Case {
    double value;
    double expected;
  };
  for (const Case& entry : {Case{1.23e-11, 1.23e-11}, Case{1.2399e-11, 1.23e-11}, Case{9.999e-12, 9.99e-12},
                            Case{1e-11, 1e-11}, Case{1.0009e-11, 1e-11}, Case{1.4253532e-11, 1.42e-11}}) {
    double rounded = round_down_significant(entry.value);
    std::cout << "  " << entry.value << " -> " << rounded << std::endl;
    EXPECT_EQ(rounded, entry.expected) << entry.value;
  }

  // every value of a sweep stays at or below itself and within the last digit
  for (int i = 0; i < 20000; ++i) {
    double value = 1e-12 * std::pow(10.0, i / 5000.0) * (1.0 + 1e-7 * (i % 7));
    double rounded = round_down_significant(value);
    ASSERT_LE(rounded, value) << value;
    ASSERT_GT(rounded, value * (1.0 - 1e-2)) << value;
  }
  std::cout << "  20000 values between 1 and 10000 ps rounded down" << std::endl;
  EXPECT_FALSE(failure_of([] { round_down_significant(kNaN); }).empty());
  EXPECT_FALSE(failure_of([] { round_down_significant(0.0); }).empty());
}

// search

TEST(SlewAxisSearch, ConvergesOnALinearChain) {
  double intercept = 10 * kPs, gain = 0.3;
  double fixed_point = intercept / (1.0 - gain);
  int calls = 0;
  SlewAxisSearch search = search_slew_axis(
      [&](double input) {
        ++calls;
        return linear_cell("chain", intercept, gain, input);
      },
      1 * kPs, 1500 * kPs);
  print_search(search);
  std::cout << "  fixed point " << fixed_point / kPs << " ps" << std::endl;

  ASSERT_FALSE(search.rounds.empty());
  EXPECT_EQ(static_cast<int>(search.rounds.size()) + 1, calls);
  EXPECT_EQ(search.at_start.input_slew_s, search.first_s);
  EXPECT_GE(search.at_start.fastest.transition_s, search.first_s);
  EXPECT_LE(search.rounds.size(), 8u);
  EXPECT_EQ(search.rounds.front().input_slew_s, 1 * kPs);
  for (std::size_t k = 1; k < search.rounds.size(); ++k)
    EXPECT_EQ(search.rounds[k].input_slew_s, search.rounds[k - 1].fastest.transition_s);
  const auto& last = search.rounds.back();
  EXPECT_EQ(last.fastest.edge, "rise");
  EXPECT_LE(last.fastest.transition_s - last.input_slew_s, 0.01 * last.input_slew_s);

  // stored start: three digits, at most the fixed point, within 1% of it
  EXPECT_EQ(search.first_s, round_down_significant(last.fastest.transition_s));
  char text[32];
  std::snprintf(text, sizeof text, "%.2e", search.first_s);
  EXPECT_EQ(std::strtod(text, nullptr), search.first_s) << text;
  EXPECT_LE(search.first_s, fixed_point);
  EXPECT_GE(search.first_s, 0.99 * fixed_point);
}

TEST(SlewAxisSearch, ASmallFallCountsAsConverged) {
  // 12.45 ps less a thousandth of the input slew: the next round falls by 0.012 ps, within 1%
  SlewAxisSearch search = search_slew_axis(
      [](double input) { return linear_cell("flat", 12.45 * kPs, -0.001, input); }, 1 * kPs, 1500 * kPs);
  print_search(search);
  EXPECT_EQ(search.rounds.size(), 2u);
  EXPECT_DOUBLE_EQ(search.first_s, 12.4 * kPs);
  EXPECT_EQ(search.at_start.input_slew_s, search.first_s);
  EXPECT_GE(search.at_start.fastest.transition_s, search.first_s);
}

TEST(SlewAxisSearch, ATransitionBelowTheRoundedStartThrows) {
  // flat at 12.45 ps above 12.41 ps of input slew, 12.0 ps below it
  std::string message = failure_of([] {
    search_slew_axis(
        [](double input) { return linear_cell("step", input > 12.41 * kPs ? 12.45 * kPs : 12.0 * kPs, 0.0, input); },
        12.45 * kPs, 1500 * kPs);
  });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("driven at the rounded start"), std::string::npos) << message;
}

TEST(SlewAxisSearch, PicksTheFasterCellInBothOrders) {
  // fast: 8 ps + 0.3 s, fixed point 11.43 ps; slow: 10 ps + 0.3 s at every slew
  double fast_point = 8 * kPs / 0.7;
  for (bool fast_first : {true, false}) {
    SlewAxisSearch search = search_slew_axis(
        [&](double input) {
          auto fast = linear_cell("fast", 8 * kPs, 0.3, input);
          auto slow = linear_cell("slow", 10 * kPs, 0.3, input);
          return fast_first ? joined(fast, slow) : joined(slow, fast);
        },
        1 * kPs, 1500 * kPs);
    print_search(search);
    for (const auto& round : search.rounds) EXPECT_EQ(round.fastest.cell, "fast");
    EXPECT_LE(search.first_s, fast_point);
    EXPECT_GE(search.first_s, 0.99 * fast_point);
  }
}

TEST(SlewAxisSearch, NoConvergenceThrows) {
  int calls = 0;
  std::string message = failure_of([&] {
    search_slew_axis(
        [&](double input) {
          ++calls;
          return linear_cell("doubler", 1 * kPs, 2.0, input);
        },
        1 * kPs, 1e-6);
  });
  std::cout << "  " << calls << " rounds: " << message << std::endl;
  EXPECT_EQ(calls, 8);
  expect_contains(message, "did not converge in 8 rounds");
}

TEST(SlewAxisSearch, ReachingTheAxisEndThrows) {
  std::string message = failure_of([] {
    search_slew_axis([](double input) { return linear_cell("chain", 10 * kPs, 0.3, input); }, 1 * kPs, 12 * kPs);
  });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "reaches the axis end");

  // exactly at the end
  message = failure_of([] {
    search_slew_axis(
        [](double) {
          return std::vector<EdgeTransition>{{"flat", "A to Y", "rise", 12 * kPs}, {"flat", "A to Y", "fall", 13 * kPs}};
        },
        1 * kPs, 12 * kPs);
  });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "flat A to Y rise");
}

TEST(SlewAxisSearch, StartAboveTheFixedPointThrows) {
  std::string message = failure_of([] {
    search_slew_axis([](double input) { return linear_cell("chain", 10 * kPs, 0.3, input); }, 50 * kPs, 1500 * kPs);
  });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "below its input slew");
}

TEST(SlewAxisSearch, GarbledTransitionsThrow) {
  std::string empty = failure_of([] {
    search_slew_axis([](double) { return std::vector<EdgeTransition>{}; }, 1 * kPs, 1500 * kPs);
  });
  std::cout << "  empty: " << empty << std::endl;
  expect_contains(empty, "no output transitions");

  std::string nan = failure_of([] {
    search_slew_axis(
        [](double input) {
          auto rows = linear_cell("chain", 10 * kPs, 0.3, input);
          rows.push_back({"broken", "A to Y", "fall", kNaN});
          return rows;
        },
        1 * kPs, 1500 * kPs);
  });
  std::cout << "  nan: " << nan << std::endl;
  expect_contains(nan, "broken A to Y fall");

  for (auto [start, last] : {std::pair{0.0, 1e-9}, std::pair{1e-9, 1e-10}, std::pair{kNaN, 1e-9}}) {
    std::string message = failure_of([&] {
      search_slew_axis([](double input) { return linear_cell("chain", 10 * kPs, 0.3, input); }, start, last);
    });
    std::cout << "  start " << start << ", end " << last << ": " << message << std::endl;
  }
}

// check against the stored start

TEST(SlewAxisCheck, JustBelowFailsAtAndAbovePass) {
  double first = 14.2 * kPs;
  struct Case {
    std::string name;
    double transition;
    bool below;
  };
  for (const Case& entry : {Case{"just_below", first * (1.0 - 1e-6), true}, Case{"exactly_at", first, false},
                            Case{"just_above", first * (1.0 + 1e-6), false}}) {
    std::vector<EdgeTransition> rows = {{entry.name, "A to Y", "rise", entry.transition},
                                        {entry.name, "A to Y", "fall", 30 * kPs},
                                        {"other", "A to Y", "rise", 20 * kPs},
                                        {"other", "A to Y", "fall", 22 * kPs}};
    auto misses = slew_axis_misses(first, rows);
    auto margins = slew_axis_margins(first, rows);
    for (const auto& margin : margins) std::cout << "  " << jiwear::margin_line(margin, first) << std::endl;

    ASSERT_EQ(misses.size(), entry.below ? 1u : 0u) << entry.name;
    if (entry.below) {
      EXPECT_EQ(misses[0].row.cell, entry.name);
      EXPECT_LT(misses[0].margin_s, 0.0);
      EXPECT_EQ(misses[0].margin_s, entry.transition - first);
    }
    ASSERT_EQ(margins.size(), 4u);
    EXPECT_EQ(margins[0].least.cell, entry.name);
    EXPECT_EQ(margins[0].least.edge, "rise");
    EXPECT_EQ(margins[0].below(), entry.below);
    EXPECT_EQ(jiwear::margin_line(margins[0], first).rfind(entry.below ? "FAIL" : "PASS", 0), 0u);
    for (std::size_t i = 1; i < margins.size(); ++i) EXPECT_FALSE(margins[i].below());
  }
}

TEST(SlewAxisCheck, MissesListEveryRowBelow) {
  std::vector<EdgeTransition> rows = {{"one", "A to Y", "rise", 12 * kPs},
                                      {"one", "A to Y", "fall", 16 * kPs},
                                      {"two", "A to Y, B=0", "rise", 13 * kPs},
                                      {"two", "B to Y, A=0", "rise", 11 * kPs},
                                      {"two", "A to Y, B=0", "fall", 15 * kPs}};
  auto misses = slew_axis_misses(14 * kPs, rows);
  for (const auto& miss : misses)
    std::cout << "  " << miss.row.cell << " " << miss.row.arc << " " << miss.row.edge << " " << miss.margin_s / kPs
              << " ps" << std::endl;
  ASSERT_EQ(misses.size(), 3u);
  EXPECT_EQ(misses[2].row.arc, "B to Y, A=0");

  // least transition of each cell and edge
  auto margins = slew_axis_margins(14 * kPs, rows);
  ASSERT_EQ(margins.size(), 4u);
  EXPECT_EQ(margins[2].least.arc, "B to Y, A=0");
  EXPECT_DOUBLE_EQ(margins[2].margin_s, -3 * kPs);
  EXPECT_EQ(margins[3].least.edge, "fall");
}

TEST(SlewAxisCheck, GarbledInputsThrow) {
  std::vector<EdgeTransition> nan_rows = {{"good", "A to Y", "rise", 20 * kPs},
                                          {"good", "A to Y", "fall", 20 * kPs},
                                          {"broken", "A to Y", "rise", kNaN},
                                          {"broken", "A to Y", "fall", 20 * kPs}};
  std::string message = failure_of([&] { slew_axis_misses(14 * kPs, nan_rows); });
  std::cout << "  nan: " << message << std::endl;
  expect_contains(message, "broken A to Y rise");
  message = failure_of([&] { slew_axis_margins(14 * kPs, nan_rows); });
  expect_contains(message, "broken A to Y rise");

  message = failure_of([] { slew_axis_misses(14 * kPs, {}); });
  std::cout << "  empty: " << message << std::endl;
  message = failure_of([] { slew_axis_margins(14 * kPs, {}); });
  std::cout << "  empty: " << message << std::endl;

  std::vector<EdgeTransition> good = {{"good", "A to Y", "rise", 20 * kPs}, {"good", "A to Y", "fall", 20 * kPs}};
  message = failure_of([&] { slew_axis_misses(kNaN, good); });
  std::cout << "  nan start: " << message << std::endl;
  message = failure_of([&] { slew_axis_margins(0.0, good); });
  std::cout << "  zero start: " << message << std::endl;

  std::vector<EdgeTransition> unknown = {{"good", "A to Y", "rise", 20 * kPs}, {"good", "A to Y", "up", 20 * kPs}};
  message = failure_of([&] { slew_axis_margins(14 * kPs, unknown); });
  std::cout << "  unknown edge: " << message << std::endl;
  expect_contains(message, "'up'");
}

TEST(SlewAxisCheck, CellMissingAnEdgeThrows) {
  std::vector<EdgeTransition> rows = {{"whole", "A to Y", "rise", 20 * kPs},
                                      {"whole", "A to Y", "fall", 20 * kPs},
                                      {"half", "A to Y", "rise", 20 * kPs},
                                      {"half", "B to Y, A=1", "rise", 21 * kPs}};
  std::string message = failure_of([&] { slew_axis_margins(14 * kPs, rows); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "half: no fall transition");
}

// kit reader

TEST(KitSlewAxis, PresentAndValid) {
  Kit kit = read_kit(case_path("slew_axis.toml"), kRoot);
  ASSERT_TRUE(kit.slew_axis.has_value());
  std::cout << "  axis " << kit.slew_axis->first_s / kPs << " to " << kit.slew_axis->last_s / kPs << " ps" << std::endl;
  EXPECT_EQ(kit.slew_axis->first_s, 1.42e-11);
  EXPECT_EQ(kit.slew_axis->last_s, 1.5e-9);
  EXPECT_EQ(kit.cells.size(), 1u);
}

TEST(KitSlewAxis, AbsentGivesNoAxis) {
  Kit kit = read_kit(case_path("full_duty.toml"), kRoot);
  std::cout << "  " << (kit.slew_axis ? "axis" : "no axis") << std::endl;
  EXPECT_FALSE(kit.slew_axis.has_value());
}

TEST(KitSlewAxis, GarbledTablesThrow) {
  struct Case {
    std::string file;
    std::string part;
  };
  for (const Case& entry : {Case{"slew_axis_no_last.toml", "last_s"}, Case{"slew_axis_text.toml", "first_s"},
                            Case{"slew_axis_zero.toml", "first_s 0 s"}, Case{"slew_axis_negative.toml", "first_s -"},
                            Case{"slew_axis_nan.toml", "first_s nan"}, Case{"slew_axis_infinite.toml", "last_s inf"},
                            Case{"slew_axis_reversed.toml", "0 < first_s < last_s"},
                            Case{"slew_axis_equal.toml", "0 < first_s < last_s"},
                            Case{"slew_axis_unknown_key.toml", "'steps'"},
                            Case{"slew_axis_not_table.toml", "not a table"}}) {
    std::string message = failure_of([&] { read_kit(case_path(entry.file), kRoot); });
    std::cout << "  " << entry.file << ": " << message << std::endl;
    expect_contains(message, entry.file);
    expect_contains(message, entry.part);
  }
}

// kit writer

class KitSlewAxisFile : public jiwear::testing::FolderTest {
 protected:
  KitSlewAxisFile() : FolderTest("jiwear_slew_axis_") {}

  std::filesystem::path copy_case(const std::string& name) {
    std::filesystem::path copy = folder / name;
    std::filesystem::copy_file(case_path(name), copy);
    return copy;
  }
};

TEST_F(KitSlewAxisFile, AppendedThenReplaced) {
  std::filesystem::path kit_file = copy_case("full_duty.toml");
  std::string original = read_text(kit_file);

  // append where there is none
  SlewAxis first{round_down_significant(14.253532e-12), 1.5e-9};
  write_slew_axis(kit_file.string(), first, "set by cell_a A to Y fall");
  std::string appended = read_text(kit_file);
  std::cout << appended.substr(original.size());
  EXPECT_EQ(appended.substr(0, original.size()), original);
  EXPECT_EQ(count_of(appended, "[slew_axis]"), 1u);
  expect_contains(appended, kMarker + "\n# set by cell_a A to Y fall\n[slew_axis]\n");
  Kit kit = read_kit(kit_file.string(), kRoot);
  ASSERT_TRUE(kit.slew_axis.has_value());
  EXPECT_EQ(kit.slew_axis->first_s, first.first_s);
  EXPECT_EQ(kit.slew_axis->last_s, first.last_s);

  // replace it with an axis of many digits
  SlewAxis second{round_down_significant(9.87654321e-12), 1e-9 / 3.0};
  write_slew_axis(kit_file.string(), second, "set by cell_b B to Y, A=1 rise");
  std::string replaced = read_text(kit_file);
  std::cout << replaced.substr(original.size());
  EXPECT_EQ(replaced.substr(0, original.size()), original);
  EXPECT_EQ(without_block(replaced), without_block(appended));
  EXPECT_EQ(count_of(replaced, "[slew_axis]"), 1u);
  EXPECT_EQ(count_of(replaced, kMarker), 1u);
  EXPECT_EQ(replaced.find("cell_a"), std::string::npos);
  kit = read_kit(kit_file.string(), kRoot);
  ASSERT_TRUE(kit.slew_axis.has_value());
  EXPECT_EQ(kit.slew_axis->first_s, second.first_s);
  EXPECT_EQ(kit.slew_axis->last_s, second.last_s);
}

TEST_F(KitSlewAxisFile, ReplacedBetweenTables) {
  std::filesystem::path kit_file = copy_case("slew_axis.toml");
  std::string original = read_text(kit_file);
  SlewAxis axis{1.17e-11, 2.5074e-9};
  write_slew_axis(kit_file.string(), axis, "set by cell_c A to X rise");
  std::string replaced = read_text(kit_file);
  std::cout << replaced;
  EXPECT_EQ(without_block(replaced), without_block(original));
  EXPECT_EQ(count_of(replaced, "[slew_axis]"), 1u);
  expect_contains(replaced, "[slew_axis]\nfirst_s = 1.17e-11\nlast_s = 2.5074e-09\n\n[[cell]]\n");
  Kit kit = read_kit(kit_file.string(), kRoot);
  ASSERT_TRUE(kit.slew_axis.has_value());
  EXPECT_EQ(kit.slew_axis->first_s, axis.first_s);
  EXPECT_EQ(kit.slew_axis->last_s, axis.last_s);
  EXPECT_EQ(kit.cells.size(), 1u);
}

TEST_F(KitSlewAxisFile, GarbledAxisAndMissingFileThrow) {
  std::filesystem::path kit_file = copy_case("full_duty.toml");
  std::string original = read_text(kit_file);
  for (SlewAxis axis : {SlewAxis{0.0, 1e-9}, SlewAxis{2e-9, 1e-9}, SlewAxis{kNaN, 1e-9}}) {
    std::string message = failure_of([&] { write_slew_axis(kit_file.string(), axis, "garbled"); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, kit_file.string());
  }
  EXPECT_EQ(read_text(kit_file), original);

  std::string message = failure_of([&] { write_slew_axis((folder / "nokit.toml").string(), {1e-11, 1e-9}, "none"); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "nokit.toml");
  EXPECT_FALSE(std::filesystem::exists(folder / "nokit.toml"));
}

TEST_F(KitSlewAxisFile, AxisWithoutAHeaderIsNotRewritten) {
  std::filesystem::path kit_file = copy_case("slew_axis_not_table.toml");
  std::string original = read_text(kit_file);
  std::string message = failure_of([&] { write_slew_axis(kit_file.string(), {1e-11, 1e-9}, "refused"); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "without a [slew_axis] header");
  EXPECT_EQ(read_text(kit_file), original);
}

// The axis check writes each cell's netlist afresh, so that a new extraction is what it simulates

class AxisCheckNetlist : public jiwear::testing::FolderTest {
 protected:
  AxisCheckNetlist() : FolderTest("jiwear_axis_check_netlist_") {}
};

TEST_F(AxisCheckNetlist, ChangedExtractionIsSimulated) {
  const std::string cell = "sky130_fd_sc_hd__nand3_2";
  fs::create_directories(folder / "cells");
  fs::path netlist = folder / "cells" / (cell + ".extracted.spice");
  fs::copy_file(kRoot + "/tests/fixtures/netlist/" + cell + ".extracted.spice", netlist);

  // the calculator's test kit with its netlist in the test folder and an axis to check
  std::ifstream base(kRoot + "/tests/cases/kit/calculator.toml");
  std::ostringstream kit;
  for (std::string line; std::getline(base, line);)
    kit << (line.rfind("extracted = ", 0) == 0 ? "extracted = \"" + (folder / "cells").string() +
                                                      "/{cell}.extracted.spice\""
                                                : line)
        << "\n";
  kit << "\n[slew_axis]\nfirst_s = 1.24e-11\nlast_s = 1.5000000000000002e-09\n";
  std::ofstream(folder / "kit.toml") << kit.str();

  auto check = [&]() {
    auto [status, text] = jiwear::testing::run_command("cd '" + kRoot + "' && '" + JIWEAR_BINARY +
                                                       "' axis-check --kit '" + (folder / "kit.toml").string() +
                                                       "' --workers 2 --work '" + (folder / "work").string() + "'");
    std::cout << text;
    EXPECT_TRUE(status == 0 || status == 1) << text;
    expect_contains(text, "sky130hd slew axis check: ");
    return text;
  };
  std::string before = check();
  fs::path written = folder / "work" / "tt" / cell / "netlist.sp";
  ASSERT_TRUE(fs::exists(written));
  EXPECT_EQ(jiwear::testing::run_command("grep -c Cw_axis_test '" + written.string() + "'").second, "0\n");

  // a load on the output, as a new extraction might bring, moves every output transition
  std::string text;
  {
    std::ifstream in(netlist);
    std::ostringstream all;
    all << in.rdbuf();
    text = all.str();
  }
  std::size_t ends = text.find(".ends");
  ASSERT_NE(ends, std::string::npos);
  text.insert(ends, "Cw_axis_test Y VGND 5e-15\n");
  std::ofstream(netlist) << text;

  std::string after = check();
  EXPECT_EQ(jiwear::testing::run_command("grep -c Cw_axis_test '" + written.string() + "'").second, "1\n");
  EXPECT_NE(before, after) << "the axis check printed the same transitions for the changed netlist";
}

}  // namespace
