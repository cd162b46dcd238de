// Slew axis of a kit
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace jiwear {

// Output transition of one cell, arc (for example "A to Y, B=1 C=1") and edge ("rise" or "fall") at the smallest load.
struct EdgeTransition {
  std::string cell;
  std::string arc;
  std::string edge;
  double transition_s;
};

// The row of least transition, the first of equal ones. An empty list or a transition that is not finite and
// positive throws.
const EdgeTransition& fastest_transition(const std::vector<EdgeTransition>& rows);

struct SlewAxisRound {
  double input_slew_s;
  EdgeTransition fastest;
};

struct SlewAxisSearch {
  double first_s;  // last fastest transition rounded down to three significant digits
  std::vector<SlewAxisRound> rounds;
  SlewAxisRound at_start;  // every cell driven at first_s, none of which may fall below it
};

// Fixed point of the fastest transition at the smallest load, starting from start_s. Each round drives every cell at
// the previous round's fastest transition, and the search stops when that moves by at most converged_fraction. An
// output transition grows with the input slew, or at the smallest load barely changes with it, so the sequence
// climbs to the fixed point from below. A further round at the rounded start must give no transition below it. A
// round that falls by more than converged_fraction, a fastest transition at or past last_s, or no convergence in
// max_rounds throws.
SlewAxisSearch search_slew_axis(const std::function<std::vector<EdgeTransition>(double input_slew_s)>& transitions_at,
                                double start_s, double last_s, int max_rounds = 8, double converged_fraction = 0.01);

// The value rounded towards zero to the given significant digits. The result never exceeds the value.
double round_down_significant(double value, int digits = 3);

// Text of the note written above a kit's [slew_axis] block.
std::string slew_axis_note(const SlewAxisSearch& search);

struct AxisMiss {
  EdgeTransition row;
  double margin_s;  // transition minus the axis start, negative
};

// Every row whose transition lies below first_s. An empty list or a garbled transition throws.
std::vector<AxisMiss> slew_axis_misses(double first_s, const std::vector<EdgeTransition>& rows);

struct EdgeMargin {
  EdgeTransition least;  // least transition of one cell and edge
  double margin_s;       // least transition minus the axis start
  bool below() const { return margin_s < 0.0; }
};

// One entry a cell and edge, cells in the order of their first row, rise before fall. A cell without rows for both
// edges, an unknown edge name or a garbled transition throws.
std::vector<EdgeMargin> slew_axis_margins(double first_s, const std::vector<EdgeTransition>& rows);

// One line of the check, for example "PASS sg13g2_buf_4 rise: 21.4 ps (A to X), 3.2 ps over the axis start 18.2 ps".
std::string margin_line(const EdgeMargin& margin, double first_s);

}  // namespace jiwear
