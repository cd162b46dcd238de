// Test helpers
#pragma once

#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <utility>

#include <exception>
#include <filesystem>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>

#include "jiwear/characterise.hpp"

namespace jiwear::testing {

// Message of the std::runtime_error that the action throws. Any other exception escapes and fails the test, and an
// action that throws nothing is a test failure.
inline std::string failure_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "no error was raised";
  return "";
}

// The same for any std::exception, where a call refuses bad arguments with std::invalid_argument too.
inline std::string any_failure_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  ADD_FAILURE() << "no error was raised";
  return "";
}

// Runs a shell command; returns its exit status and what it printed on both streams.
inline std::pair<int, std::string> run_command(const std::string& command) {
  FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
  if (!pipe) throw std::runtime_error("cannot start " + command);
  std::string output;
  char buffer[4096];
  while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
  int status = ::pclose(pipe);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

inline void expect_contains(const std::string& message, const std::string& part) {
  EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
}

// Own folder per test and process, because ctest may run tests side by side. A failed test keeps it.
class FolderTest : public ::testing::Test {
 protected:
  explicit FolderTest(std::string prefix) : prefix_(std::move(prefix)) {}
  void SetUp() override {
    std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    folder = std::filesystem::temp_directory_path() / (prefix_ + test + "_" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
  }
  void TearDown() override {
    if (HasFailure()) std::cout << "  kept " << folder.string() << std::endl;
    else std::filesystem::remove_all(folder);
  }
  std::filesystem::path folder;

 private:
  std::string prefix_;
};

// Every figure of two characterisation results is the same.
inline void expect_same_result(const CellResult& a, const CellResult& b) {
  EXPECT_EQ(a.cell, b.cell);
  EXPECT_EQ(a.corner, b.corner);
  EXPECT_EQ(a.slews_s, b.slews_s);
  EXPECT_EQ(a.loads_f, b.loads_f);
  EXPECT_EQ(a.functions, b.functions);
  EXPECT_EQ(a.vdd, b.vdd);
  EXPECT_EQ(a.sensitivity_slews, b.sensitivity_slews);
  EXPECT_EQ(a.sensitivity_loads, b.sensitivity_loads);
  EXPECT_EQ(a.worst_between_points_pct, b.worst_between_points_pct);
  EXPECT_EQ(a.worst_between_points_ps, b.worst_between_points_ps);
  EXPECT_EQ(a.worst_shift_between_points_of_bound, b.worst_shift_between_points_of_bound);
  EXPECT_EQ(a.worst_shift_between_points_at, b.worst_shift_between_points_at);
  EXPECT_EQ(a.transients, b.transients);
  EXPECT_EQ(a.settle_loads_f, b.settle_loads_f);
  EXPECT_EQ(a.settle_transitions_s, b.settle_transitions_s);
  ASSERT_EQ(a.capacitance.size(), b.capacitance.size());
  for (const auto& [pin, cap] : a.capacitance) {
    ASSERT_TRUE(b.capacitance.count(pin)) << pin;
    EXPECT_EQ(cap.rise_f, b.capacitance.at(pin).rise_f) << pin;
    EXPECT_EQ(cap.fall_f, b.capacitance.at(pin).fall_f) << pin;
  }
  ASSERT_EQ(a.groups.size(), b.groups.size());
  for (std::size_t g = 0; g < a.groups.size(); ++g) {
    EXPECT_EQ(a.groups[g].name, b.groups[g].name);
    EXPECT_EQ(a.groups[g].type, b.groups[g].type);
    EXPECT_EQ(a.groups[g].gate, b.groups[g].gate);
    EXPECT_EQ(a.groups[g].devices, b.groups[g].devices);
    EXPECT_EQ(a.groups[g].weights, b.groups[g].weights);
    EXPECT_EQ(a.groups[g].model, b.groups[g].model);
    EXPECT_EQ(a.groups[g].length_nm, b.groups[g].length_nm);
    EXPECT_EQ(a.groups[g].width_nm, b.groups[g].width_nm);
    EXPECT_EQ(a.groups[g].vth_v, b.groups[g].vth_v);
  }
  ASSERT_EQ(a.arcs.size(), b.arcs.size());
  for (std::size_t i = 0; i < a.arcs.size(); ++i) {
    EXPECT_EQ(a.arcs[i].related, b.arcs[i].related);
    EXPECT_EQ(a.arcs[i].output, b.arcs[i].output);
    EXPECT_EQ(a.arcs[i].sense, b.arcs[i].sense);
    EXPECT_EQ(a.arcs[i].when, b.arcs[i].when);
    EXPECT_EQ(a.arcs[i].sdf_cond, b.arcs[i].sdf_cond);
    EXPECT_EQ(a.arcs[i].rise.delay_s, b.arcs[i].rise.delay_s);
    EXPECT_EQ(a.arcs[i].rise.transition_s, b.arcs[i].rise.transition_s);
    EXPECT_EQ(a.arcs[i].fall.delay_s, b.arcs[i].fall.delay_s);
    EXPECT_EQ(a.arcs[i].fall.transition_s, b.arcs[i].fall.transition_s);
    ASSERT_EQ(a.arcs[i].states.size(), b.arcs[i].states.size());
    for (std::size_t s = 0; s < a.arcs[i].states.size(); ++s) {
      const StateTables& before = a.arcs[i].states[s];
      const StateTables& after = b.arcs[i].states[s];
      EXPECT_EQ(before.side, after.side);
      EXPECT_EQ(before.positive, after.positive);
      EXPECT_EQ(before.fresh, after.fresh);
      ASSERT_EQ(before.groups.size(), after.groups.size());
      for (std::size_t g = 0; g < before.groups.size(); ++g) {
        EXPECT_EQ(before.groups[g].zero, after.groups[g].zero);
        if (before.groups[g].zero) continue;
        EXPECT_EQ(before.groups[g].linear, after.groups[g].linear);
        EXPECT_EQ(before.groups[g].quadratic, after.groups[g].quadratic);
        EXPECT_EQ(before.groups[g].spread, after.groups[g].spread);
        EXPECT_EQ(before.groups[g].full_curvature, after.groups[g].full_curvature);
      }
      ASSERT_EQ(before.couplings.size(), after.couplings.size());
      for (std::size_t c = 0; c < before.couplings.size(); ++c) {
        EXPECT_EQ(before.couplings[c].first, after.couplings[c].first);
        EXPECT_EQ(before.couplings[c].second, after.couplings[c].second);
        EXPECT_EQ(before.couplings[c].product, after.couplings[c].product);
      }
    }
  }
}

}  // namespace jiwear::testing
