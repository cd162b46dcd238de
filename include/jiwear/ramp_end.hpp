// Ramp-end coordinate of a switching group's response
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace jiwear {

// The fresh ramp-end margin v_f, in volts of the input ramp: how far past the end of the ramp the output's last slew
// crossing lies, (t_last - t_end) Vdd / S_full. A switching group's response to a shift x has a corner near
// v_f = -x, where the aged output's last crossing reaches the end of the ramp.
double ramp_margin_v(double margin_s, double vdd, double slew_s, double ramp_per_slew);

// Margins at which a row takes knots, and the band in which a neighbouring row's end earns knots past the axis
constexpr double knot_margins_v[] = {-0.080, -0.060, -0.040, -0.020, 0.0, 0.040};
constexpr double corner_band_low_v = -0.080;
constexpr double corner_band_high_v = 0.040;

// A knot closer than this in log load to a grid load or to another knot is merged into it
constexpr double knot_merge_log_load = 0.02;

// A query is read in margin where the 40 mV and 80 mV responses that the knots hold have their corners, from -160 mV
// (the 80 mV corner and one ramp delay below it) to 0 mV, where the fresh output ends with the ramp. Above it the
// switching group is fully on when the output ends, so the response follows the load, and the margin varies steeply
// with slew (+1384 mV at 8.1 ps and 0.5 fF against +298 mV at 19.3 ps), so a row read at the query's margin there
// would be read at another load. Outside the span by more than margin_blend_v a row is read at the query's load, and
// in between by a linear blend of the two.
//
// Where both slew rows that bracket a query hold its margin among their knots, the span reaches up to
// margin_read_high_both_v, because their knots at that margin then lie at nearby loads, and above the corner the
// response follows the margin there too (nand2_1 A to Y fall_transition at 1391 ps and 76 fF missed by 1.20 of its
// bound read at its load, and by 0.82 this way, on the same runs).
constexpr double margin_read_low_v = -0.160;
constexpr double margin_read_high_v = 0.0;
constexpr double margin_read_high_both_v = 0.200;
constexpr double margin_blend_v = 0.040;

// Knots past an end of the load axis lie within this factor of the end
constexpr double past_end_factor = 4.0;

// One knot of a slew row: its load, its measured fresh margin and the response q(x) = a x + b x^2 there
struct RampKnot {
  double load_f;
  double margin_v;
  double linear;
  double quadratic;
};

// The knots of one slew row, sorted by load, with the margin rising. A row whose grid margins do not rise with load
// is read at the query's load alone (by_load).
struct RampRow {
  bool by_load = false;
  std::vector<RampKnot> knots;
};

// A switching group's response of one quantity, one row a slew of the axis
struct RampResponse {
  std::size_t group;
  int quantity;
  std::vector<RampRow> rows;
};

// Loads where a row takes knots beyond its grid loads, each tagged with the margin it aims at
struct KnotLoad {
  double load_f;
  double target_v;
  bool past_end;
};

// Knot loads of every slew row from the grid's fresh margins [row][load]: the knot margins inside the row's span,
// placed linearly in log load, and, where a neighbouring row's margin at an end of the axis lies in the corner band
// and the row does not reach it, knots past that end out to the neighbour's margin, placed by extrapolation in log
// load within past_end_factor of the end. A knot within knot_merge_log_load of a grid load or an earlier knot is
// dropped. A row whose grid margins do not rise strictly with load takes none. Refuses tables that do not fit the
// axis and margins that are not finite.
std::vector<std::vector<KnotLoad>> place_knots(const std::vector<double>& loads_f,
                                               const std::vector<std::vector<double>>& margins_v);

// A row from the knots at its grid loads and at its placed loads, sorted by load. A placed knot whose measured margin
// does not lie strictly between those of the knots around it is dropped, because a row is read linearly in margin.
// A row whose grid knots' margins do not rise is read by load, and keeps its grid knots alone.
RampRow build_row(const std::vector<RampKnot>& grid, const std::vector<RampKnot>& placed);

// Whether the grid margins of a row rise strictly with load
bool margins_rise(const std::vector<double>& margins_v);

// The response coefficients (a, b) of one quantity at a slew and load, with the query's fresh margin: in each of the
// two bracketing slew rows, linearly in margin between the knots that bracket it, or at the row's knot nearest in
// margin where its knots do not reach it, each blended with the row read at the query's own load by margin_weight,
// then linearly in slew. slew_row and slew_fraction place the slew on the axis.
std::pair<double, double> ramp_coefficients(const RampResponse& response, std::size_t slew_row, double slew_fraction,
                                            double load_f, double margin_v);

// The same in one row, with the top of the span read in margin
std::pair<double, double> row_coefficients(const RampRow& row, double load_f, double margin_v,
                                           double read_high_v = margin_read_high_v);

// Whether a row is read by margin and its knots hold the margin
bool row_reaches(const RampRow& row, double margin_v);

// Weight of the reading in margin at a query's margin: 1 inside the span read in margin, 0 more than margin_blend_v
// outside it, linear between
double margin_weight(double margin_v, double read_high_v = margin_read_high_v);

// Refuses a response whose rows do not match the slew axis, a row without every grid load among its knots, knots
// out of load order, a knot load past past_end_factor of an axis end, a margin out of order in a row that is read
// by margin, and a value that is not finite. Messages start with where.
void check_ramp_response(const RampResponse& response, const std::vector<double>& slews_s,
                         const std::vector<double>& loads_f, std::size_t group_count, const std::string& where);

}  // namespace jiwear
