// Ramp-end knots: placement and reading
#include "jiwear/ramp_end.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace jiwear {

namespace {

std::string printed(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

// the form that returns either end exactly at a fraction of 0 or 1
double lerp(double from, double to, double fraction) { return (1.0 - fraction) * from + fraction * to; }

}  // namespace

double ramp_margin_v(double margin_s, double vdd, double slew_s, double ramp_per_slew) {
  double ramp_s = slew_s * ramp_per_slew;
  if (!(ramp_s > 0.0) || !(vdd > 0.0)) throw std::runtime_error("ramp margin: the ramp or the supply is not positive");
  return margin_s * vdd / ramp_s;
}

bool margins_rise(const std::vector<double>& margins_v) {
  for (std::size_t j = 1; j < margins_v.size(); ++j)
    if (!(margins_v[j] > margins_v[j - 1])) return false;
  return true;
}

std::vector<std::vector<KnotLoad>> place_knots(const std::vector<double>& loads_f,
                                               const std::vector<std::vector<double>>& margins_v) {
  std::size_t columns = loads_f.size();
  if (columns < 2) throw std::runtime_error("knot placement: a load axis of fewer than two points");
  for (std::size_t j = 0; j < columns; ++j)
    if (!(loads_f[j] > 0.0) || (j > 0 && !(loads_f[j] > loads_f[j - 1])))
      throw std::runtime_error("knot placement: loads are not positive and rising");
  for (const auto& row : margins_v) {
    if (row.size() != columns) throw std::runtime_error("knot placement: a margin row differs from the load axis");
    for (double margin : row)
      if (!std::isfinite(margin)) throw std::runtime_error("knot placement: a margin that is not a number");
  }

  std::vector<std::vector<KnotLoad>> out(margins_v.size());
  for (std::size_t i = 0; i < margins_v.size(); ++i) {
    const std::vector<double>& m = margins_v[i];
    if (!margins_rise(m)) continue;
    std::vector<KnotLoad> candidates;

    // knot margins inside the row, linearly in log load
    for (double target : knot_margins_v) {
      if (!(target > m.front() && target < m.back())) continue;
      std::size_t j = std::upper_bound(m.begin(), m.end(), target) - m.begin() - 1;
      double fraction = (target - m[j]) / (m[j + 1] - m[j]);
      double log_load = lerp(std::log(loads_f[j]), std::log(loads_f[j + 1]), fraction);
      candidates.push_back({std::exp(log_load), target, false});
    }

    // knots past an end, out to a neighbouring row's margin there when it lies in the corner band
    std::size_t last = columns - 1;
    double last_slope = (m[last] - m[last - 1]) / (std::log(loads_f[last]) - std::log(loads_f[last - 1]));
    double first_slope = (m[1] - m[0]) / (std::log(loads_f[1]) - std::log(loads_f[0]));
    for (std::size_t n : {i - 1, i + 1}) {
      if (n >= margins_v.size()) continue;
      double high_end = margins_v[n][last];
      if (high_end >= corner_band_low_v && high_end <= corner_band_high_v && high_end > m[last]) {
        std::vector<double> targets{high_end};
        for (double target : knot_margins_v)
          if (target > m[last] && target < high_end) targets.push_back(target);
        for (double target : targets) {
          double load = loads_f[last] * std::exp((target - m[last]) / last_slope);
          candidates.push_back({std::min(load, loads_f[last] * past_end_factor), target, true});
        }
      }
      double low_end = margins_v[n][0];
      if (low_end >= corner_band_low_v && low_end <= corner_band_high_v && low_end < m[0]) {
        std::vector<double> targets{low_end};
        for (double target : knot_margins_v)
          if (target < m[0] && target > low_end) targets.push_back(target);
        for (double target : targets) {
          double load = loads_f[0] * std::exp((target - m[0]) / first_slope);
          candidates.push_back({std::max(load, loads_f[0] / past_end_factor), target, true});
        }
      }
    }

    // merge knots that fall on a grid load or on each other
    std::stable_sort(candidates.begin(), candidates.end(),
                     [](const KnotLoad& a, const KnotLoad& b) { return a.load_f < b.load_f; });
    for (const auto& candidate : candidates) {
      bool near = false;
      for (double load : loads_f) near = near || std::fabs(std::log(candidate.load_f / load)) < knot_merge_log_load;
      for (const auto& kept : out[i])
        near = near || std::fabs(std::log(candidate.load_f / kept.load_f)) < knot_merge_log_load;
      if (!near) out[i].push_back(candidate);
    }
  }
  return out;
}

RampRow build_row(const std::vector<RampKnot>& grid, const std::vector<RampKnot>& placed) {
  RampRow row;
  std::vector<double> margins;
  for (const auto& knot : grid) margins.push_back(knot.margin_v);
  if (!margins_rise(margins)) {
    row.by_load = true;
    row.knots = grid;
    return row;
  }

  // every knot in load order, the grid's marked
  std::vector<std::pair<RampKnot, bool>> all;
  for (const auto& knot : grid) all.push_back({knot, true});
  for (const auto& knot : placed) all.push_back({knot, false});
  std::stable_sort(all.begin(), all.end(), [](const auto& a, const auto& b) { return a.first.load_f < b.first.load_f; });

  // keep a placed knot only between the margins of the kept knot before it and the grid knot after it
  for (std::size_t k = 0; k < all.size(); ++k) {
    const auto& [knot, on_grid] = all[k];
    if (!on_grid) {
      if (!row.knots.empty() && !(knot.margin_v > row.knots.back().margin_v)) continue;
      auto next = std::find_if(all.begin() + k + 1, all.end(), [](const auto& entry) { return entry.second; });
      if (next != all.end() && !(knot.margin_v < next->first.margin_v)) continue;
      if (!row.knots.empty() && !(knot.load_f > row.knots.back().load_f)) continue;
    }
    row.knots.push_back(knot);
  }
  return row;
}

bool row_reaches(const RampRow& row, double margin_v) {
  return !row.by_load && !row.knots.empty() && margin_v >= row.knots.front().margin_v &&
         margin_v <= row.knots.back().margin_v;
}

double margin_weight(double margin_v, double read_high_v) {
  double distance = std::max({margin_read_low_v - margin_v, margin_v - read_high_v, 0.0});
  if (distance >= margin_blend_v) return 0.0;
  return 1.0 - distance / margin_blend_v;
}

namespace {

// A row read at the query's load alone
std::pair<double, double> at_load(const std::vector<RampKnot>& knots, double load_f) {
  if (!(load_f >= knots.front().load_f && load_f <= knots.back().load_f))
    throw std::runtime_error("ramp-end row: load " + printed(load_f) + " outside its knots, " +
                             printed(knots.front().load_f) + " .. " + printed(knots.back().load_f));
  std::size_t k = std::upper_bound(knots.begin(), knots.end(), load_f,
                                   [](double value, const RampKnot& knot) { return value < knot.load_f; }) -
                  knots.begin();
  k = std::min(std::max<std::size_t>(k, 1), knots.size() - 1) - 1;
  double fraction = (load_f - knots[k].load_f) / (knots[k + 1].load_f - knots[k].load_f);
  return {lerp(knots[k].linear, knots[k + 1].linear, fraction),
          lerp(knots[k].quadratic, knots[k + 1].quadratic, fraction)};
}

}  // namespace

std::pair<double, double> row_coefficients(const RampRow& row, double load_f, double margin_v, double read_high_v) {
  const auto& knots = row.knots;
  if (knots.size() < 2) throw std::runtime_error("ramp-end row with fewer than two knots");
  double weight = row.by_load ? 0.0 : margin_weight(margin_v, read_high_v);

  // by margin where the row's knots reach the query's margin
  if (weight > 0.0 && margin_v >= knots.front().margin_v && margin_v <= knots.back().margin_v) {
    std::size_t k = std::upper_bound(knots.begin(), knots.end(), margin_v,
                                     [](double value, const RampKnot& knot) { return value < knot.margin_v; }) -
                    knots.begin();
    k = std::min(std::max<std::size_t>(k, 1), knots.size() - 1) - 1;
    double span = knots[k + 1].margin_v - knots[k].margin_v;
    double fraction = (margin_v - knots[k].margin_v) / span;
    std::pair<double, double> by_margin{lerp(knots[k].linear, knots[k + 1].linear, fraction),
                                       lerp(knots[k].quadratic, knots[k + 1].quadratic, fraction)};
    if (weight == 1.0) return by_margin;
    // this form gives a knot's own value where both readings meet at a knot
    auto by_load = at_load(knots, load_f);
    return {by_load.first + weight * (by_margin.first - by_load.first),
            by_load.second + weight * (by_margin.second - by_load.second)};
  }

  // Past the row's knots near the corner, its knot nearest in margin is the nearest to the corner that it holds (nand3_2
  // B to Y rise_transition at 148 ps and 1.2 fF, every transistor at 70 mV: the row at 110 ps ends at +93 mV, and
  // its reading at the query's load missed ngspice by 1.37 of the bound where this reading gives 0.95)
  auto by_load = at_load(knots, load_f);
  if (weight == 0.0) return by_load;
  const RampKnot& end = margin_v < knots.front().margin_v ? knots.front() : knots.back();
  return {by_load.first + weight * (end.linear - by_load.first),
          by_load.second + weight * (end.quadratic - by_load.second)};
}

std::pair<double, double> ramp_coefficients(const RampResponse& response, std::size_t slew_row, double slew_fraction,
                                            double load_f, double margin_v) {
  if (slew_row + 1 >= response.rows.size()) throw std::runtime_error("ramp-end response: slew row past the axis");

  // the span read in margin reaches higher where both rows hold the query's margin
  const RampRow& low = response.rows[slew_row];
  const RampRow& high = response.rows[slew_row + 1];
  bool both = row_reaches(low, margin_v) && (slew_fraction == 0.0 || row_reaches(high, margin_v));
  double read_high = both ? margin_read_high_both_v : margin_read_high_v;

  auto [linear_low, quadratic_low] = row_coefficients(low, load_f, margin_v, read_high);
  if (slew_fraction == 0.0) return {linear_low, quadratic_low};
  auto [linear_high, quadratic_high] = row_coefficients(high, load_f, margin_v, read_high);
  return {lerp(linear_low, linear_high, slew_fraction), lerp(quadratic_low, quadratic_high, slew_fraction)};
}

void check_ramp_response(const RampResponse& response, const std::vector<double>& slews_s,
                         const std::vector<double>& loads_f, std::size_t group_count, const std::string& where) {
  if (response.group >= group_count) throw std::runtime_error(where + ": ramp-end knots of a group that does not exist");
  if (response.quantity < 0 || response.quantity > 3)
    throw std::runtime_error(where + ": ramp-end knots of an unknown quantity");
  if (response.rows.size() != slews_s.size())
    throw std::runtime_error(where + ": ramp-end rows differ from the slew axis");
  double low = loads_f.front() / past_end_factor, high = loads_f.back() * past_end_factor;
  for (std::size_t i = 0; i < response.rows.size(); ++i) {
    const RampRow& row = response.rows[i];
    std::string at = where + ": ramp-end row " + std::to_string(i) + " (" + printed(slews_s[i] * 1e12) + " ps)";
    for (const auto& knot : row.knots)
      if (!std::isfinite(knot.load_f) || !std::isfinite(knot.margin_v) || !std::isfinite(knot.linear) ||
          !std::isfinite(knot.quadratic))
        throw std::runtime_error(at + ": a knot value that is not a number");
    for (std::size_t k = 1; k < row.knots.size(); ++k)
      if (!(row.knots[k].load_f > row.knots[k - 1].load_f))
        throw std::runtime_error(at + ": knots are not sorted by load at " + printed(row.knots[k].load_f * 1e15) +
                                 " fF");
    for (const auto& knot : row.knots)
      if (knot.load_f < low * (1.0 - 1e-9) || knot.load_f > high * (1.0 + 1e-9))
        throw std::runtime_error(at + ": knot at " + printed(knot.load_f * 1e15) + " fF lies outside the row's " +
                                 printed(low * 1e15) + " .. " + printed(high * 1e15) + " fF");
    for (double load : loads_f)
      if (std::none_of(row.knots.begin(), row.knots.end(), [&](const RampKnot& knot) { return knot.load_f == load; }))
        throw std::runtime_error(at + ": no knot at the grid load " + printed(load * 1e15) + " fF");
    if (row.by_load) continue;
    for (std::size_t k = 1; k < row.knots.size(); ++k)
      if (!(row.knots[k].margin_v > row.knots[k - 1].margin_v))
        throw std::runtime_error(at + ": margin " + printed(row.knots[k].margin_v * 1e3) + " mV at " +
                                 printed(row.knots[k].load_f * 1e15) + " fF is out of order");
  }
}

}  // namespace jiwear
