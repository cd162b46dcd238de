// Slew axis search and check
#include "jiwear/slew_axis.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace jiwear {

namespace {

std::string picoseconds(double seconds, int precision = 4) {
  std::ostringstream out;
  out.precision(precision);
  out << seconds * 1e12 << " ps";
  return out.str();
}

std::string label(const EdgeTransition& row) { return row.cell + " " + row.arc + " " + row.edge; }

void check_row(const EdgeTransition& row) {
  if (row.cell.empty()) throw std::runtime_error("transition row without a cell name (" + label(row) + ")");
  if (!std::isfinite(row.transition_s) || row.transition_s <= 0.0) {
    std::ostringstream text;
    text << label(row) << ": transition " << row.transition_s << " s is not a positive finite time";
    throw std::runtime_error(text.str());
  }
}

void check_axis_start(double first_s) {
  if (!std::isfinite(first_s) || first_s <= 0.0) {
    std::ostringstream text;
    text << "slew axis start " << first_s << " s is not a positive finite time";
    throw std::runtime_error(text.str());
  }
}

}  // namespace

const EdgeTransition& fastest_transition(const std::vector<EdgeTransition>& rows) {
  if (rows.empty()) throw std::runtime_error("no output transitions to choose the fastest from");
  const EdgeTransition* fastest = nullptr;
  for (const auto& row : rows) {
    check_row(row);
    if (!fastest || row.transition_s < fastest->transition_s) fastest = &row;
  }
  return *fastest;
}

double round_down_significant(double value, int digits) {
  if (!std::isfinite(value) || value <= 0.0) throw std::runtime_error("cannot round " + std::to_string(value));
  if (digits < 1 || digits > 15) throw std::runtime_error("cannot round to " + std::to_string(digits) + " digits");

  // nearest decimal of that many digits
  char text[64];
  std::snprintf(text, sizeof text, "%.*e", digits - 1, value);
  double rounded = std::strtod(text, nullptr);
  if (rounded <= value) return rounded;

  // step the last digit down where it rounded up
  std::string mantissa(text, std::strchr(text, 'e'));
  mantissa.erase(mantissa.find('.') == std::string::npos ? mantissa.size() : mantissa.find('.'), 1);
  long long digits_value = std::stoll(mantissa) - 1;
  int exponent = std::atoi(std::strchr(text, 'e') + 1);
  long long smallest = 1;
  for (int i = 1; i < digits; ++i) smallest *= 10;
  if (digits_value < smallest) {
    digits_value = smallest * 10 - 1;
    --exponent;
  }
  std::snprintf(text, sizeof text, "%llde%d", digits_value, exponent - (digits - 1));
  return std::strtod(text, nullptr);
}

SlewAxisSearch search_slew_axis(const std::function<std::vector<EdgeTransition>(double input_slew_s)>& transitions_at,
                                double start_s, double last_s, int max_rounds, double converged_fraction) {
  if (!std::isfinite(start_s) || start_s <= 0.0 || !std::isfinite(last_s) || start_s >= last_s)
    throw std::runtime_error("slew axis search: start " + picoseconds(start_s) + " must be positive and below the axis end " +
                             picoseconds(last_s));
  if (max_rounds < 1 || !(converged_fraction > 0.0 && converged_fraction < 1.0))
    throw std::runtime_error("slew axis search: needs at least one round and a convergence fraction between 0 and 1");

  SlewAxisSearch search;
  double input = start_s;
  for (int round = 1; round <= max_rounds; ++round) {
    // fastest transition at this input slew
    std::vector<EdgeTransition> rows = transitions_at(input);
    EdgeTransition fastest;
    try {
      fastest = fastest_transition(rows);
    } catch (const std::runtime_error& error) {
      throw std::runtime_error("slew axis search at an input slew of " + picoseconds(input) + ": " + error.what());
    }
    search.rounds.push_back({input, fastest});
    double next = fastest.transition_s;
    std::cout << "  slew axis round " << round << ": input " << picoseconds(input) << ", fastest " << picoseconds(next)
              << " (" << label(fastest) << ", " << rows.size() << " edges)" << std::endl;

    // A transition at the axis end leaves no axis, and one that falls by more than the convergence fraction means
    // the start lies above the fixed point. At the smallest load the output transition barely depends on the input
    // slew, and a faster input couples more charge through the gate-drain capacitance, so a smaller fall counts as
    // converged.
    if (next >= last_s)
      throw std::runtime_error("slew axis search: fastest transition " + picoseconds(next) + " of " + label(fastest) +
                               " reaches the axis end " + picoseconds(last_s));
    if (input - next > converged_fraction * input)
      throw std::runtime_error("slew axis search: fastest transition " + picoseconds(next) + " of " + label(fastest) +
                               " lies below its input slew " + picoseconds(input) +
                               ", so the search did not approach the fixed point from below");

    if (std::fabs(next - input) <= converged_fraction * input) {
      search.first_s = round_down_significant(next, 3);

      // drive every cell at the stored start once more, which the check in CI repeats
      std::vector<EdgeTransition> at_start = transitions_at(search.first_s);
      const EdgeTransition& least = fastest_transition(at_start);
      search.at_start = {search.first_s, least};
      std::cout << "  slew axis start " << picoseconds(search.first_s) << ": fastest " << picoseconds(least.transition_s)
                << " (" << label(least) << ")" << std::endl;
      if (least.transition_s < search.first_s)
        throw std::runtime_error("slew axis search: driven at the rounded start " + picoseconds(search.first_s) + ", " +
                                 label(least) + " reaches " + picoseconds(least.transition_s) + ", below it");
      return search;
    }
    input = next;
  }
  throw std::runtime_error("slew axis search did not converge in " + std::to_string(max_rounds) +
                           " rounds, last input slew " + picoseconds(input));
}

std::string slew_axis_note(const SlewAxisSearch& search) {
  if (search.rounds.empty()) throw std::runtime_error("slew axis search without rounds");
  const SlewAxisRound& last = search.rounds.back();
  return "set by " + label(last.fastest) + ", " + picoseconds(last.fastest.transition_s, 6) + " at an input slew of " +
         picoseconds(last.input_slew_s, 6) + " in round " + std::to_string(search.rounds.size()) + " from " +
         picoseconds(search.rounds.front().input_slew_s, 6);
}

std::vector<AxisMiss> slew_axis_misses(double first_s, const std::vector<EdgeTransition>& rows) {
  check_axis_start(first_s);
  if (rows.empty()) throw std::runtime_error("no output transitions to check against the slew axis");
  std::vector<AxisMiss> misses;
  for (const auto& row : rows) {
    check_row(row);
    if (row.transition_s < first_s) misses.push_back({row, row.transition_s - first_s});
  }
  return misses;
}

std::vector<EdgeMargin> slew_axis_margins(double first_s, const std::vector<EdgeTransition>& rows) {
  check_axis_start(first_s);
  if (rows.empty()) throw std::runtime_error("no output transitions to check against the slew axis");

  // cells in order of their first row
  std::vector<std::string> cells;
  for (const auto& row : rows) {
    check_row(row);
    if (row.edge != "rise" && row.edge != "fall")
      throw std::runtime_error(label(row) + ": edge '" + row.edge + "' is neither rise nor fall");
    bool known = false;
    for (const auto& cell : cells) known = known || cell == row.cell;
    if (!known) cells.push_back(row.cell);
  }

  // least transition of every cell and edge
  std::vector<EdgeMargin> margins;
  for (const auto& cell : cells) {
    for (const std::string edge : {"rise", "fall"}) {
      const EdgeTransition* least = nullptr;
      for (const auto& row : rows)
        if (row.cell == cell && row.edge == edge && (!least || row.transition_s < least->transition_s)) least = &row;
      if (!least) throw std::runtime_error(cell + ": no " + edge + " transition to check against the slew axis");
      margins.push_back({*least, least->transition_s - first_s});
    }
  }
  return margins;
}

std::string margin_line(const EdgeMargin& margin, double first_s) {
  std::ostringstream out;
  out << (margin.below() ? "FAIL " : "PASS ") << margin.least.cell << " " << margin.least.edge << ": "
      << picoseconds(margin.least.transition_s, 6) << " (" << margin.least.arc << "), "
      << picoseconds(std::abs(margin.margin_s), 3) << (margin.below() ? " below" : " over") << " the axis start "
      << picoseconds(first_s, 6);
  return out.str();
}

}  // namespace jiwear
