// Accuracy checks of the arc model against direct ngspice runs
#include "jiwear/checks.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <random>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "jiwear/bti.hpp"
#include "jiwear/spice.hpp"
#include "jiwear/stress.hpp"
#include "jiwear/thresholds.hpp"

namespace jiwear {

namespace {

const char* quantity_names[quantity_count] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// Uniform draw in [0, 1) from the raw generator, the same on every standard library.
double unit(std::mt19937_64& engine) { return (engine() >> 11) * (1.0 / 9007199254740992.0); }

ArcValues values_of(const PointResult& point) {
  return {point.delay_rise_s, point.transition_rise_s, point.delay_fall_s, point.transition_fall_s};
}

}  // namespace

std::map<std::string, double> mean_shifts_v(const Kit& kit, const CellConfig& cell, const Subcircuit& subcircuit,
                                            double duty, double time_s) {
  return mean_shifts(transistor_thresholds(kit, cell, subcircuit, duty, time_s));
}

ReferenceShifts read_reference_shifts(const std::vector<std::pair<double, std::string>>& tables,
                                      const std::string& cell, double time_s) {
  ReferenceShifts references;
  for (const auto& [duty, file] : tables) {
    if (references.count(duty)) {
      std::ostringstream text;
      text << "DF " << duty << " is given twice (" << file << ")";
      throw std::runtime_error(text.str());
    }
    std::map<std::string, double>& shifts = references[duty];
    try {
      nlohmann::json table = nlohmann::json::parse(spice::read_text(file));
      if (table.at("cell").get<std::string>() != cell) throw std::runtime_error(file + " is not of " + cell);
      double written_duty = table.at("duty").get<double>();
      double written_time = table.at("time_s").get<double>();
      if (std::fabs(written_duty - duty) > 1e-12 ||
          std::fabs(written_time - time_s) > 1e-12 * std::max(std::fabs(time_s), 1.0)) {
        std::ostringstream text;
        text << file << " was written for DF " << written_duty << " and " << written_time << " s, not DF " << duty
             << " and " << time_s << " s";
        throw std::runtime_error(text.str());
      }
      for (const auto& row : table.at("transistors")) {
        std::string name = row.at("name").get<std::string>();
        double shift = row.at("mu_b_mv").get<double>() * 1e-3;
        if (!std::isfinite(shift)) throw std::runtime_error(file + ": shift of " + name + " is not finite");
        if (!shifts.emplace(name, shift).second) throw std::runtime_error(file + " names transistor " + name + " twice");
      }
    } catch (const nlohmann::json::exception& error) {
      throw std::runtime_error(file + " does not parse: " + error.what());
    }
  }
  return references;
}

void check_reference_coverage(const Subcircuit& cell, const ReferenceShifts& references) {
  if (references.empty()) throw std::runtime_error(cell.name + ": no reference shifts");
  for (const auto& [duty, shifts] : references) {
    std::string missing, unknown;
    for (const auto& device : cell.transistors)
      if (!shifts.count(device.name)) missing += " " + device.name;
    for (const auto& [name, shift] : shifts) {
      bool known = false;
      for (const auto& device : cell.transistors) known = known || device.name == name;
      if (!known) unknown += " " + name;
    }
    if (missing.empty() && unknown.empty()) continue;
    std::ostringstream text;
    text << cell.name << ": the reference shifts at DF " << duty << " do not cover the cell's transistors";
    if (!missing.empty()) text << " (missing" << missing << ")";
    if (!unknown.empty()) text << " (unknown" << unknown << ")";
    throw std::runtime_error(text.str());
  }
}

double settle_time(const CellResult& cell, double load_f) {
  try {
    return settle_window(cell.settle_loads_f, cell.settle_transitions_s, load_f);
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(cell.cell + ": " + error.what());
  }
}

Comparison compare_quantity(const std::string& quantity, double fresh_model, double fresh_spice, double aged_model,
                            double aged_spice, const Bounds& bounds) {
  for (double value : {fresh_model, fresh_spice, aged_model, aged_spice})
    if (!std::isfinite(value)) throw std::runtime_error(quantity + ": non-finite value in a comparison");
  Comparison row{};
  row.quantity = quantity;
  row.fresh_model_s = fresh_model;
  row.fresh_spice_s = fresh_spice;
  row.aged_model_s = aged_model;
  row.aged_spice_s = aged_spice;

  // value: the worse of fresh and aged, each against its own bound
  double fresh_error = std::fabs(fresh_model - fresh_spice);
  double fresh_bound = std::max(bounds.value_pct / 100.0 * std::fabs(fresh_spice), bounds.value_ps * 1e-12);
  double aged_error = std::fabs(aged_model - aged_spice);
  double aged_bound = std::max(bounds.value_pct / 100.0 * std::fabs(aged_spice), bounds.value_ps * 1e-12);
  bool fresh_worse = fresh_error / fresh_bound > aged_error / aged_bound;
  row.value_error_s = fresh_worse ? fresh_error : aged_error;
  row.value_bound_s = fresh_worse ? fresh_bound : aged_bound;

  // aged minus fresh
  double spice_shift = aged_spice - fresh_spice;
  double model_shift = aged_model - fresh_model;
  row.shift_error_s = std::fabs(model_shift - spice_shift);
  row.shift_bound_s = std::max(bounds.shift_pct / 100.0 * std::fabs(spice_shift), bounds.shift_ps * 1e-12);
  row.pass = row.value_error_s <= row.value_bound_s && row.shift_error_s <= row.shift_bound_s;
  return row;
}

std::vector<Comparison> point_rows(const CellResult& model, const ArcResult& arc, double slew_s, double load_f,
                                   const std::map<std::string, double>& model_shifts_v, const PointResult& fresh_spice,
                                   const PointResult& aged_spice, const std::string& label, const Bounds& bounds) {
  ArcValues fresh_model = evaluate_arc(model, arc, slew_s, load_f, std::vector<double>(model.groups.size(), 0.0));
  ArcValues aged_model = evaluate_arc(model, arc, slew_s, load_f, group_shifts(model, model_shifts_v),
                                      group_spreads(model, model_shifts_v));
  ArcValues fresh = values_of(fresh_spice), aged = values_of(aged_spice);
  std::vector<Comparison> rows;
  for (int q = 0; q < quantity_count; ++q) {
    Comparison row = compare_quantity(quantity_names[q], fresh_model[q], fresh[q], aged_model[q], aged[q], bounds);
    row.cell = model.cell;
    row.related = arc.related;
    row.output = arc.output;
    row.when = arc.when;
    row.slew_s = slew_s;
    row.load_f = load_f;
    row.label = label;
    rows.push_back(row);
  }
  return rows;
}

const ArcResult& find_arc(const CellResult& model, const NamedArc& named) {
  std::string whens;
  for (const auto& arc : model.arcs) {
    if (arc.related != named.related || arc.output != named.output) continue;
    if (arc.when == named.when) return arc;
    whens += (whens.empty() ? "" : ", ") + (arc.when.empty() ? std::string("no state") : arc.when);
  }
  std::string name = model.cell + " " + arc_label(named.related, named.output, named.when);
  if (whens.empty()) throw std::invalid_argument(model.cell + " has no arc " + named.related + " to " + named.output);
  throw std::invalid_argument(name + " is not an arc of the model, whose states of that pin pair are " + whens);
}

NamedArc parse_named_arc(const std::string& text) {
  std::vector<std::string> parts;
  for (std::size_t start = 0;;) {
    std::size_t colon = text.find(':', start);
    parts.push_back(text.substr(start, colon == std::string::npos ? std::string::npos : colon - start));
    if (colon == std::string::npos) break;
    start = colon + 1;
  }
  bool empty_part = false;
  for (const auto& part : parts) empty_part = empty_part || part.empty();
  if (parts.size() < 2 || parts.size() > 3 || empty_part)
    throw std::invalid_argument("an arc is RELATED:OUTPUT or RELATED:OUTPUT:WHEN, got '" + text + "'");
  return {parts[0], parts[1], parts.size() == 3 ? parts[2] : ""};
}

namespace {

// The switching group of an edge and the first state whose knots hold it, and the span of -v_f at a slew
struct CornerSpan {
  const StateTables* state = nullptr;
  const RampResponse* ramp = nullptr;
  double slew_s = 0.0, low_v = 0.0, high_v = 0.0, first_v = 0.0, last_v = 0.0;
  std::string reason;
};

CornerSpan corner_span(const CellResult& model, const ArcResult& arc, std::size_t slew_interval, int edge,
                       double slew_fraction, double max_shift_v) {
  CornerSpan span;
  const char* edge_name = edge == edge_rise ? "rising" : "falling";
  if (slew_interval + 1 >= model.slews_s.size()) throw std::runtime_error(model.cell + ": slew interval past the axis");
  int quantity = edge == edge_rise ? transition_rise : transition_fall;
  for (const auto& candidate : arc.states)
    for (const auto& response : candidate.ramp)
      if (!span.ramp && response.quantity == quantity) {
        span.state = &candidate;
        span.ramp = &response;
      }
  if (!span.ramp) {
    span.reason = std::string("no switching group on the ") + edge_name + " edge";
    return span;
  }
  span.slew_s = model.slews_s[slew_interval] +
                slew_fraction * (model.slews_s[slew_interval + 1] - model.slews_s[slew_interval]);
  span.first_v = fresh_margin_v(model, *span.state, edge, span.slew_s, model.loads_f.front());
  span.last_v = fresh_margin_v(model, *span.state, edge, span.slew_s, model.loads_f.back());
  span.low_v = std::max(-std::max(span.first_v, span.last_v), corner_shift_floor_v);
  span.high_v = std::min(-std::min(span.first_v, span.last_v), max_shift_v);
  if (!(span.high_v > span.low_v)) {
    std::ostringstream text;
    text << "no span of the ramp-end corner on the " << edge_name << " edge at " << std::setprecision(4)
         << span.slew_s * 1e12 << " ps, where v_f runs from " << span.first_v * 1e3 << " to " << span.last_v * 1e3
         << " mV";
    span.reason = text.str();
  }
  return span;
}

// The load where v_f = -x on a span, by bisection in log load
CornerPoint place_on_span(const CellResult& model, const ArcResult& arc, const CornerSpan& span, int edge,
                          double shift_v) {
  CornerPoint point;
  point.slew_s = span.slew_s;
  point.shift_v = shift_v;
  double below = std::log(model.loads_f.front()), above = std::log(model.loads_f.back());
  bool rising = span.last_v > span.first_v;
  double found = 0.5 * (below + above);
  for (int step = 0; step < 200; ++step) {
    found = 0.5 * (below + above);
    double margin = fresh_margin_v(model, *span.state, edge, point.slew_s, std::exp(found));
    if (std::fabs(margin + shift_v) < 0.1 * corner_tolerance_v) break;
    if ((margin < -shift_v) == rising) below = found;
    else above = found;
  }
  point.load_f = std::clamp(std::exp(found), model.loads_f.front(), model.loads_f.back());
  double reached = fresh_margin_v(model, *span.state, edge, point.slew_s, point.load_f);
  if (std::fabs(reached + shift_v) > corner_tolerance_v)
    throw std::runtime_error(model.cell + " " + arc_label(arc) + ": the corner search ended off v_f = -x");
  point.group = span.ramp->group;
  point.found = true;
  return point;
}

}  // namespace

CornerPoint corner_point(const CellResult& model, const ArcResult& arc, std::size_t slew_interval, int edge,
                         double slew_fraction, double shift_fraction, double max_shift_v) {
  CornerSpan span = corner_span(model, arc, slew_interval, edge, slew_fraction, max_shift_v);
  if (!span.reason.empty()) {
    CornerPoint point;
    point.reason = span.reason;
    return point;
  }
  return place_on_span(model, arc, span, edge, span.low_v + shift_fraction * (span.high_v - span.low_v));
}

CornerPoint corner_point_at(const CellResult& model, const ArcResult& arc, std::size_t slew_interval, int edge,
                            double slew_fraction, double shift_v) {
  CornerSpan span = corner_span(model, arc, slew_interval, edge, slew_fraction, 1.0);
  CornerPoint point;
  if (!span.reason.empty()) {
    point.reason = span.reason;
    return point;
  }
  if (!(shift_v >= span.low_v && shift_v <= span.high_v)) {
    std::ostringstream text;
    text << "the switching group's shift of " << std::setprecision(4) << shift_v * 1e3 << " mV lies outside the "
         << (edge == edge_rise ? "rising" : "falling") << " edge's corner span of " << span.low_v * 1e3 << " to "
         << span.high_v * 1e3 << " mV at " << span.slew_s * 1e12 << " ps";
    point.reason = text.str();
    return point;
  }
  return place_on_span(model, arc, span, edge, shift_v);
}

std::vector<Comparison> unseen_point_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                           const CellResult& model, const std::string& shifted_netlist,
                                           const std::string& logic_netlist, int points_per_arc, unsigned seed,
                                           double max_shift_v, const Bounds& bounds, const CharacteriseOptions& options_in,
                                           std::vector<std::string>* no_corner) {
  // direct runs at the time step that the characterisation chose for this cell
  CharacteriseOptions options = options_in;
  options.time_step = model.time_step;
  if (points_per_arc < 2) throw std::invalid_argument("the unseen-point check needs at least two points an arc");
  Subcircuit logic = read_subcircuit(logic_netlist, cell.name, kit.flavours, kit.length_unit);
  std::mt19937_64 engine(seed);
  // the corner points draw from an engine of their own, so that the other points stay those of the seed
  std::mt19937_64 corner_engine(seed ^ 0x9e3779b97f4a7c15ULL);
  std::vector<Comparison> rows;

  auto draw = [&](const std::vector<double>& axis, bool last) {
    std::size_t interval = last ? axis.size() - 2 : static_cast<std::size_t>(unit(engine) * (axis.size() - 1));
    double fraction = 0.2 + 0.6 * unit(engine);
    return axis[interval] + fraction * (axis[interval + 1] - axis[interval]);
  };

  for (const auto& arc : model.arcs) {
    // points and shift vectors
    std::vector<ArcPoint> runs;
    std::vector<std::map<std::string, double>> vectors;
    std::vector<std::string> names;
    for (int k = 0; k < points_per_arc; ++k) {
      double slew = draw(model.slews_s, k == 0);
      double load = draw(model.loads_f, k == 1);
      std::map<std::string, double> shifts;
      for (const auto& device : logic.transistors) shifts[device.name] = max_shift_v * unit(engine);
      vectors.push_back(shifts);
      runs.push_back({slew, load, {}});
      runs.push_back({slew, load, shifts});
      names.push_back("point " + std::to_string(k));
    }

    // two points on the ramp-end corner of the switching group's own shift, the interval chosen first
    struct Place {
      std::size_t interval;
      int edges[2];
      const char* name;
    };
    std::size_t last_interval = model.slews_s.size() - 2;
    for (const Place& place : {Place{last_interval, {edge_fall, edge_rise}, "last slew interval"},
                               Place{last_interval / 2, {edge_rise, edge_fall}, "middle slew interval"}}) {
      double slew_fraction = 0.2 + 0.6 * unit(corner_engine), shift_fraction = unit(corner_engine);
      std::map<std::string, double> shifts;
      for (const auto& device : logic.transistors) shifts[device.name] = max_shift_v * unit(corner_engine);
      CornerPoint point;
      std::string reasons;
      int edge = place.edges[0];
      for (int candidate : place.edges) {
        point = corner_point(model, arc, place.interval, candidate, slew_fraction, shift_fraction, max_shift_v);
        if (point.found) {
          edge = candidate;
          break;
        }
        reasons += (reasons.empty() ? "" : "; ") + point.reason;
      }
      if (!point.found) {
        std::string text = cell.name + " " + arc_label(arc) + ": no corner point in the " + place.name + " (" + reasons + ")";
        std::cout << "  unseen: " << text << std::endl;
        if (no_corner) no_corner->push_back(text);
        continue;
      }
      for (const auto& device : model.groups[point.group].devices) shifts[device] = point.shift_v;
      vectors.push_back(shifts);
      runs.push_back({point.slew_s, point.load_f, {}});
      runs.push_back({point.slew_s, point.load_f, shifts});
      std::ostringstream name;
      name << "corner of " << model.groups[point.group].name << " at " << std::fixed << std::setprecision(1)
           << point.shift_v * 1e3 << " mV, " << (edge == edge_rise ? "rising" : "falling") << ", " << place.name;
      names.push_back(name.str());
    }

    // one deck an arc; the settle time of its largest load serves every point
    double largest = 0.0;
    for (const auto& run : runs) largest = std::max(largest, run.load_f);
    std::vector<PointResult> spice =
        simulate_arc_points(kit, corner, cell, shifted_netlist, logic_netlist, arc.related, arc.output, runs,
                            settle_time(model, largest), options, "unseen_" + arc_folder(arc), sides_of(arc));

    for (std::size_t k = 0; k < vectors.size(); ++k) {
      double lowest = 1.0, highest = 0.0;
      for (const auto& [name, shift] : vectors[k]) {
        lowest = std::min(lowest, shift);
        highest = std::max(highest, shift);
      }
      std::ostringstream label;
      label << names[k] << ", shifts " << std::fixed << std::setprecision(1) << lowest * 1e3 << " to "
            << highest * 1e3 << " mV";
      std::vector<Comparison> point = point_rows(model, arc, runs[2 * k].slew_s, runs[2 * k].load_f, vectors[k],
                                                 spice[2 * k], spice[2 * k + 1], label.str(), bounds);
      rows.insert(rows.end(), point.begin(), point.end());
    }
  }
  return rows;
}

CheckedKnot knot_to_check(const CellResult& model, const ArcResult& arc) {
  // the placed knot nearest -40 mV in the last slew row that has one
  const RampResponse* ramp = nullptr;
  for (const auto& state : arc.states)
    for (const auto& response : state.ramp)
      if (!ramp && (response.quantity == transition_fall || response.quantity == transition_rise)) ramp = &response;
  if (!ramp) throw std::runtime_error(model.cell + " " + arc_label(arc) + " has no ramp-end knots to check");
  std::size_t row = model.slews_s.size();
  const RampKnot* knot = nullptr;
  for (std::size_t i = model.slews_s.size(); i-- > 0 && !knot;)
    for (const auto& candidate : ramp->rows[i].knots) {
      bool on_grid = std::find(model.loads_f.begin(), model.loads_f.end(), candidate.load_f) != model.loads_f.end();
      bool inside = candidate.load_f >= model.loads_f.front() && candidate.load_f <= model.loads_f.back();
      if (on_grid || !inside) continue;
      if (!knot || std::fabs(candidate.margin_v + 0.04) < std::fabs(knot->margin_v + 0.04)) {
        knot = &candidate;
        row = i;
      }
    }
  if (!knot) throw std::runtime_error(model.cell + " " + arc_label(arc) + " has no placed knot inside its load axis");

  return {ramp, row, *knot};
}

std::vector<Comparison> knot_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                   const CellResult& model, const std::string& shifted_netlist,
                                   const std::string& logic_netlist, const ArcResult& arc, const Bounds& bounds,
                                   const CharacteriseOptions& options_in) {
  CharacteriseOptions options = options_in;
  options.time_step = model.time_step;
  Subcircuit logic = read_subcircuit(logic_netlist, cell.name, kit.flavours, kit.length_unit);
  CheckedKnot checked = knot_to_check(model, arc);
  const RampResponse* ramp = checked.ramp;
  std::size_t row = checked.row;
  const RampKnot* knot = &checked.knot;

  // the two ends, every transistor at its own shift
  std::map<std::string, double> unequal;
  for (std::size_t k = 0; k < logic.transistors.size(); ++k) {
    double golden = 0.6180339887498949 * static_cast<double>(k);
    unequal[logic.transistors[k].name] = 0.010 + 0.070 * (golden - std::floor(golden));
  }
  std::map<std::string, double> knot_shift;
  for (const auto& device : logic.transistors) knot_shift[device.name] = 0.0;
  for (const auto& device : model.groups[ramp->group].devices) knot_shift[device] = 0.08;
  const auto& slews = model.slews_s;
  const auto& loads = model.loads_f;
  double last_slew = 0.5 * (slews[slews.size() - 2] + slews.back());
  double first_slew = 0.5 * (slews[0] + slews[1]);
  std::vector<ArcPoint> runs{{slews[row], knot->load_f, {}},     {slews[row], knot->load_f, knot_shift},
                             {last_slew, loads.back(), {}},       {last_slew, loads.back(), unequal},
                             {first_slew, loads.front(), {}},     {first_slew, loads.front(), unequal}};
  std::vector<PointResult> spice =
      simulate_arc_points(kit, corner, cell, shifted_netlist, logic_netlist, arc.related, arc.output, runs,
                          settle_time(model, std::max(loads.back(), knot->load_f)), options,
                          "knot_" + arc_folder(arc), sides_of(arc));

  // the knot's own edge, to the knot bound
  std::vector<Comparison> rows;
  std::ostringstream label;
  label << "knot at " << std::setprecision(4) << knot->margin_v * 1e3 << " mV, " << model.groups[ramp->group].name
        << " at 80 mV";
  Bounds knot_bounds = bounds;
  knot_bounds.shift_pct = 0.0;
  knot_bounds.shift_ps = knot_bound_s * 1e12;
  bool rising = ramp->quantity == transition_rise;
  for (const auto& row_result : point_rows(model, arc, slews[row], knot->load_f, knot_shift, spice[0], spice[1],
                                           label.str(), knot_bounds))
    if ((row_result.quantity.find("rise") != std::string::npos) == rising) rows.push_back(row_result);
  for (std::size_t k : {2u, 4u}) {
    std::string name = k == 2 ? "middle of the last slew interval at the largest load, unequal shifts"
                              : "middle of the first slew interval at the smallest load, unequal shifts";
    auto point = point_rows(model, arc, runs[k].slew_s, runs[k].load_f, unequal, spice[k], spice[k + 1], name, bounds);
    rows.insert(rows.end(), point.begin(), point.end());
  }
  return rows;
}

std::vector<DutyTimePoint> duty_time_points(const CellResult& model) {
  const std::vector<double>& slews = model.slews_s;
  const std::vector<double>& loads = model.loads_f;
  if (slews.size() < 2 || loads.size() < 2)
    throw std::runtime_error(model.cell + ": the DF-and-time check needs two points on each axis");
  std::size_t i = slews.size() - 2, j = loads.size() - 2;
  return {{slews.back(), loads.back(), ""},
          {slews[i] + duty_time_slew_fraction * (slews[i + 1] - slews[i]),
           loads[j] + duty_time_load_fraction * (loads[j + 1] - loads[j]), duty_time_between_name}};
}

std::vector<DutyTimePoint> duty_time_corner_points(const CellResult& model, const ArcResult& arc,
                                                   const std::map<double, std::vector<double>>& group_shifts_by_duty,
                                                   std::vector<std::string>& missing) {
  struct Place {
    std::size_t interval;
    int edges[2];
    const char* name;
  };
  std::size_t last_interval = model.slews_s.size() - 2;
  std::vector<DutyTimePoint> points;
  for (const auto& [duty, shifts] : group_shifts_by_duty) {
    if (shifts.size() != model.groups.size())
      throw std::runtime_error(model.cell + ": group shifts of a DF do not match the groups");
    for (const Place& place : {Place{last_interval, {edge_fall, edge_rise}, "last slew interval"},
                               Place{last_interval / 2, {edge_rise, edge_fall}, "middle slew interval"}}) {
      std::string reasons;
      bool placed = false;
      for (int edge : place.edges) {
        // the switching group of this edge, from the first state that holds its knots
        int quantity = edge == edge_rise ? transition_rise : transition_fall;
        std::size_t group = model.groups.size();
        for (const auto& state : arc.states)
          for (const auto& ramp : state.ramp)
            if (group == model.groups.size() && ramp.quantity == quantity) group = ramp.group;
        CornerPoint point = group == model.groups.size()
                                ? corner_point(model, arc, place.interval, edge, 0.5, 0.0, 0.0)
                                : corner_point_at(model, arc, place.interval, edge, 0.5, shifts[group]);
        if (!point.found) {
          reasons += (reasons.empty() ? "" : "; ") + point.reason;
          continue;
        }
        std::ostringstream name;
        name << "ramp-end corner at DF " << duty << ", " << place.name;
        points.push_back({point.slew_s, point.load_f, name.str()});
        placed = true;
        break;
      }
      if (!placed) {
        std::ostringstream text;
        text << model.cell << " " << arc_label(arc) << ": no ramp-end corner point at DF " << duty << " in the "
             << place.name << " (" << reasons << ")";
        missing.push_back(text.str());
      }
    }
  }
  return points;
}

std::string duty_time_label(double duty, double time_s, const DutyTimePoint& point) {
  std::ostringstream label;
  label << "DF " << duty << " after " << time_s << " s";
  if (!point.name.empty()) label << ", " << point.name;
  return label.str();
}

std::vector<Comparison> duty_time_rows(const CellResult& model, const ArcResult& arc,
                                       const std::map<double, std::map<std::string, double>>& model_shifts_by_duty,
                                       const std::vector<DutyTimeRuns>& runs, double time_s, const Bounds& bounds) {
  std::vector<Comparison> rows;
  for (const auto& run : runs) {
    bool same = run.aged.size() == model_shifts_by_duty.size();
    for (const auto& [duty, shifts] : model_shifts_by_duty) same = same && run.aged.count(duty);
    if (!same) {
      std::ostringstream text;
      text << model.cell << " " << arc.related << " to " << arc.output << ": the ngspice runs "
           << (run.point.name.empty() ? "at the largest slew and load" : run.point.name)
           << " are at other DFs than the model's shifts";
      throw std::runtime_error(text.str());
    }
    for (const auto& [duty, shifts] : model_shifts_by_duty) {
      std::vector<Comparison> point = point_rows(model, arc, run.point.slew_s, run.point.load_f, shifts, run.fresh,
                                                 run.aged.at(duty), duty_time_label(duty, time_s, run.point), bounds);
      rows.insert(rows.end(), point.begin(), point.end());
    }
  }
  return rows;
}

void check_duty_time_judged(const std::vector<Comparison>& rows, const Bounds& bounds) {
  double floor_s = bounds.shift_ps * 1e-12;
  for (const auto& row : rows)
    if (bounds.shift_pct / 100.0 * std::fabs(row.aged_spice_s - row.fresh_spice_s) > floor_s) return;
  std::ostringstream text;
  text << (rows.empty() ? std::string("the DF-and-time check") : rows[0].cell + " " + rows[0].related + " to " +
                                                                     rows[0].output)
       << ": no ngspice shift at any point and DF is large enough for " << bounds.shift_pct << "% of it to pass "
       << bounds.shift_ps << " ps, so every shift would be held to the floor alone";
  throw std::runtime_error(text.str());
}

std::vector<Comparison> duty_time_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                        const CellResult& model, const std::string& shifted_netlist,
                                        const std::string& logic_netlist, const std::vector<NamedArc>& arcs,
                                        const std::map<double, std::map<std::string, double>>& reference_shifts_by_duty,
                                        double time_s, const Bounds& bounds, const CharacteriseOptions& options_in) {
  // direct runs at the time step that the characterisation chose for this cell
  CharacteriseOptions options = options_in;
  options.time_step = model.time_step;
  if (arcs.empty() || reference_shifts_by_duty.empty())
    throw std::invalid_argument("the DF-and-time check needs named arcs and reference shifts");
  Subcircuit logic = read_subcircuit(logic_netlist, cell.name, kit.flavours, kit.length_unit);
  check_reference_coverage(logic, reference_shifts_by_duty);

  // the model takes jiwear's own shifts, ngspice the reference's
  std::map<double, std::map<std::string, double>> own_shifts;
  for (const auto& [duty, reference] : reference_shifts_by_duty)
    own_shifts[duty] = mean_shifts_v(kit, cell, logic, duty, time_s);

  std::map<double, std::vector<double>> own_group_shifts;
  for (const auto& [duty, shifts] : own_shifts) own_group_shifts[duty] = group_shifts(model, shifts);

  std::vector<Comparison> rows;
  for (const auto& named : arcs) {
    const ArcResult* arc = &find_arc(model, named);

    // the two fixed points and the ramp-end corner points of each DF's own switching shift
    std::vector<DutyTimePoint> points = duty_time_points(model);
    std::vector<std::string> missing;
    for (const auto& point : duty_time_corner_points(model, *arc, own_group_shifts, missing)) points.push_back(point);
    for (const auto& line : missing) std::cout << "  duty-time: " << line << std::endl;

    // one deck an arc: at each point the fresh run, then one a DF; the largest load's settle time serves every point
    std::vector<ArcPoint> runs;
    for (const auto& point : points) {
      runs.push_back({point.slew_s, point.load_f, {}});
      for (const auto& [duty, shifts] : reference_shifts_by_duty) runs.push_back({point.slew_s, point.load_f, shifts});
    }
    std::vector<PointResult> spice =
        simulate_arc_points(kit, corner, cell, shifted_netlist, logic_netlist, arc->related, arc->output, runs,
                            settle_time(model, model.loads_f.back()), options, "duty_time_" + arc_folder(*arc),
                            sides_of(*arc));
    std::vector<DutyTimeRuns> results;
    std::size_t index = 0;
    for (const auto& point : points) {
      DutyTimeRuns result{point, spice.at(index++), {}};
      for (const auto& [duty, shifts] : reference_shifts_by_duty) result.aged[duty] = spice.at(index++);
      results.push_back(result);
    }
    std::vector<Comparison> arc_rows = duty_time_rows(model, *arc, own_shifts, results, time_s, bounds);
    check_duty_time_judged(arc_rows, bounds);
    rows.insert(rows.end(), arc_rows.begin(), arc_rows.end());
  }
  return rows;
}

SigmaComparison compare_sigma(const std::string& quantity, const std::vector<double>& samples_s, double model_mean_s,
                              double model_sigma_s, double percent, double floor_s, double sigma_floor_s) {
  if (samples_s.size() < 10) throw std::runtime_error(quantity + ": fewer than 10 Monte Carlo samples");
  for (double value : samples_s)
    if (!std::isfinite(value)) throw std::runtime_error(quantity + ": non-finite Monte Carlo sample");
  if (!std::isfinite(model_mean_s) || !std::isfinite(model_sigma_s) || model_sigma_s < 0.0)
    throw std::runtime_error(quantity + ": garbled model figures");
  double n = static_cast<double>(samples_s.size());
  double mean = 0.0;
  for (double value : samples_s) mean += value;
  mean /= n;
  double m2 = 0.0, m3 = 0.0, m4 = 0.0;
  for (double value : samples_s) {
    double d = value - mean;
    m2 += d * d;
    m3 += d * d * d;
    m4 += d * d * d * d;
  }
  double sigma = std::sqrt(m2 / (n - 1.0));
  double population = std::sqrt(m2 / n);
  SigmaComparison row{};
  row.quantity = quantity;
  row.sample_mean_s = mean;
  row.sample_sigma_s = sigma;
  row.sample_skew = population > 0.0 ? (m3 / n) / (population * population * population) : 0.0;
  // delta method on the central moments: Var(s^2) ~ (m4 - m2^2) / n, and SE(s) = SE(s^2) / (2 s)
  double central2 = m2 / n, central4 = m4 / n;
  row.sample_sigma_se_s =
      sigma > 0.0 ? std::sqrt(std::max(central4 - central2 * central2, 0.0) / n) / (2.0 * sigma) : 0.0;
  row.model_mean_s = model_mean_s;
  row.model_sigma_s = model_sigma_s;
  row.error_s = std::fabs(model_sigma_s - sigma);
  row.bound_s = std::max(percent / 100.0 * sigma, floor_s);
  row.floor_met = model_sigma_s >= sigma_floor_s;
  row.pass = row.error_s <= row.bound_s && row.floor_met;
  return row;
}

std::uint64_t fnv1a64(const std::string& text) {
  std::uint64_t hash = 0xcbf29ce484222325ULL;
  for (unsigned char byte : text) {
    hash ^= byte;
    hash *= 0x100000001b3ULL;
  }
  return hash;
}

std::uint64_t splitmix64(std::uint64_t value) {
  std::uint64_t z = value + 0x9e3779b97f4a7c15ULL;
  z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
  z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
  return z ^ (z >> 31);
}

std::uint64_t arc_seed(std::uint64_t base, const std::string& cell, const std::string& related,
                       const std::string& output, const std::string& when) {
  return splitmix64(base ^ fnv1a64(cell + ":" + related + ":" + output + (when.empty() ? "" : ":" + when)));
}

void check_distinct_seeds(const std::vector<SeededArc>& arcs) {
  for (std::size_t i = 0; i < arcs.size(); ++i)
    for (std::size_t j = i + 1; j < arcs.size(); ++j)
      if (arcs[i].seed == arcs[j].seed) {
        auto name = [&](std::size_t k) {
          return "arc " + std::to_string(k + 1) + " (" + arcs[k].cell + ":" + arcs[k].arc.related + ":" +
                 arcs[k].arc.output + (arcs[k].arc.when.empty() ? "" : ":" + arcs[k].arc.when) + ")";
        };
        throw std::runtime_error(name(i) + " and " + name(j) + " have the same Monte Carlo seed " +
                                 std::to_string(arcs[i].seed) + ", so they would draw the same samples");
      }
}

std::vector<SigmaComparison> monte_carlo_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                               const CellResult& model, const std::string& shifted_netlist,
                                               const std::string& logic_netlist, const NamedArc& named, int samples,
                                               std::uint64_t seed, double duty, double time_s,
                                               const CharacteriseOptions& options_in) {
  // direct runs at the time step that the characterisation chose for this cell
  CharacteriseOptions options = options_in;
  options.time_step = model.time_step;
  if (samples < 10) throw std::invalid_argument("the Monte Carlo check needs at least 10 samples");
  const ArcResult* arc = &find_arc(model, named);
  Subcircuit logic = read_subcircuit(logic_netlist, cell.name, kit.flavours, kit.length_unit);
  std::vector<TransistorThreshold> devices = transistor_thresholds(kit, cell, logic, duty, time_s);
  bti::TrapParameters parameters = bti::default_parameters();

  // samples: AT-B draw a device and sample, plus a normal process deviation
  std::mt19937_64 engine(seed);
  auto normal = [&]() {
    double u1 = (engine() >> 11) * (1.0 / 9007199254740992.0), u2 = (engine() >> 11) * (1.0 / 9007199254740992.0);
    return std::sqrt(-2.0 * std::log(1.0 - u1)) * std::cos(6.283185307179586 * u2);
  };
  double slew = model.slews_s.back(), load = model.loads_f.back();
  std::vector<ArcPoint> runs;
  for (int k = 0; k < samples; ++k) {
    std::map<std::string, double> shifts;
    for (const auto& row : devices) {
      const Transistor& device = *row.device;
      std::uint64_t device_seed = engine();
      double bti = bti::sample_shifts(device.length_nm, total_width_nm(device), row.duty, time_s, 1,
                                      device_seed, parameters)[0] * 1e-3;
      shifts[device.name] = bti + process_sigma_v * normal();
    }
    runs.push_back({slew, load, shifts});
  }
  std::vector<PointResult> spice =
      simulate_arc_points(kit, corner, cell, shifted_netlist, logic_netlist, arc->related, arc->output, runs,
                          settle_time(model, load), options, "monte_carlo_" + arc_folder(*arc), sides_of(*arc));

  // the calculator at the mean shifts, with process and BTI sigma
  std::vector<double> shifts = group_shifts(model, mean_shifts(devices));
  ArcValues mean = evaluate_arc(model, *arc, slew, load, shifts);
  ArcValues sigma = sigma_arc(model, *arc, slew, load, shifts, threshold_sigmas(devices, true));

  std::vector<SigmaComparison> rows;
  for (int q = 0; q < quantity_count; ++q) {
    std::vector<double> values;
    for (const auto& point : spice) values.push_back(values_of(point)[q]);
    bool is_delay = q == delay_rise || q == delay_fall;
    SigmaComparison row = compare_sigma(quantity_names[q], values, mean[q], sigma[q], monte_carlo_pct,
                                        monte_carlo_floor_s, is_delay ? monte_carlo_sigma_floor_s : 0.0);
    row.cell = cell.name;
    row.related = arc->related;
    row.output = arc->output;
    row.when = arc->when;
    row.slew_s = slew;
    row.load_f = load;
    rows.push_back(row);
  }
  return rows;
}

std::string comparison_csv_header() {
  return "cell,related,output,when,quantity,slew_ps,load_ff,label,fresh_model_ps,fresh_ngspice_ps,aged_model_ps,"
         "aged_ngspice_ps,value_error_ps,value_bound_ps,shift_model_ps,shift_ngspice_ps,shift_error_ps,shift_bound_ps,"
         "shift_judged,pass";
}

std::string comparison_csv_row(const Comparison& r) {
  std::ostringstream out;
  out << std::setprecision(6) << r.cell << "," << r.related << "," << r.output << "," << r.when << "," << r.quantity << ","
      << r.slew_s * 1e12 << "," << r.load_f * 1e15 << ",\"" << r.label << "\"," << r.fresh_model_s * 1e12 << ","
      << r.fresh_spice_s * 1e12 << "," << r.aged_model_s * 1e12 << "," << r.aged_spice_s * 1e12 << ","
      << r.value_error_s * 1e12 << "," << r.value_bound_s * 1e12 << ","
      << (r.aged_model_s - r.fresh_model_s) * 1e12 << "," << (r.aged_spice_s - r.fresh_spice_s) * 1e12 << ","
      << r.shift_error_s * 1e12 << "," << r.shift_bound_s * 1e12 << "," << (r.judged_shift ? "yes" : "no") << ","
      << (r.pass ? "PASS" : "FAIL");
  return out.str();
}

}  // namespace jiwear
