// Test helpers
#pragma once

#include <gtest/gtest.h>

#include <exception>
#include <functional>
#include <stdexcept>
#include <string>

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

inline void expect_contains(const std::string& message, const std::string& part) {
  EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
}

}  // namespace jiwear::testing
