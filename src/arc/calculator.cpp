// Aged-delay calculator
#include "jiwear/calculator.hpp"

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "jiwear/checks.hpp"
#include "jiwear/committed.hpp"
#include "jiwear/thresholds.hpp"

namespace fs = std::filesystem;

namespace jiwear {

Calculator::Calculator(const Kit& kit, const CornerConfig& corner, const std::string& char_folder)
    : kit_(kit), corner_(corner), folder_(char_folder) {
  if (corner.aged())
    throw std::invalid_argument("the calculator takes a fresh corner; DF and stress time come with each query");
}

Calculator::CellEntry& Calculator::cell(const std::string& name) {
  auto found = cells_.find(name);
  if (found != cells_.end()) return *found->second;
  auto entry = std::make_unique<CellEntry>();
  entry->config = &kit_.cell(name);
  std::string file = (fs::path(folder_) / corner_.name / (name + ".json")).string();
  entry->model = read_cell_result(file);
  for (const auto& arc : entry->model.arcs) entry->arcs[arc.related + ":" + arc.output].push_back(&arc);
  CellEntry& result = *entry;
  cells_[name] = std::move(entry);
  return result;
}

const Calculator::ShiftEntry& Calculator::shifts(CellEntry& entry, double duty, double time_s) {
  auto key = std::make_tuple(entry.config->name, duty, time_s);
  auto found = shift_cache_.find(key);
  if (found != shift_cache_.end()) return found->second;

  // device duty from the cell's logic, shift moments from the AT-B model
  std::string extracted = kit_.path(kit_.extracted, entry.config->name);
  Subcircuit subcircuit = read_subcircuit(extracted, entry.config->name, kit_.flavours, kit_.length_unit);
  std::vector<TransistorThreshold> thresholds =
      transistor_thresholds(kit_, *entry.config, subcircuit, duty, time_s);
  ShiftEntry shift;
  for (const auto& row : thresholds) shift.devices.push_back({row.device->name, row.duty, row.mean_v, row.bti_sigma_v});
  shift.groups = group_shifts(entry.model, mean_shifts(thresholds));
  shift.fresh_sigmas = finger_sigmas(entry.model, threshold_sigmas(thresholds, false));
  shift.aged_sigmas = finger_sigmas(entry.model, threshold_sigmas(thresholds, true));
  return shift_cache_.emplace(key, std::move(shift)).first->second;
}

namespace {

std::string printed(double value, int digits = 6) {
  std::ostringstream text;
  text << std::setprecision(digits) << value;
  return text.str();
}

// The timing group that a query names: a unate arc's only group, or the non-unate state whose when it gives
const ArcResult* pick_state(const std::vector<const ArcResult*>& groups, const Query& query) {
  std::string whens;
  for (const ArcResult* arc : groups) {
    if (arc->when == query.when) return arc;
    whens += (whens.empty() ? "" : ", ") + arc->when;
  }
  std::string arc = query.cell + " " + query.related + " to " + query.output;
  if (groups.front()->when.empty())
    throw std::invalid_argument(arc + " is unate and takes no state, but " + query.when + " was given");
  if (query.when.empty()) throw std::invalid_argument(arc + " is non-unate: name its state, one of " + whens);
  throw std::invalid_argument(arc + " has no state " + query.when + ": its states are " + whens);
}

}  // namespace

double onto_axis(double value, const std::vector<double>& axis, const std::string& quantity, double unit,
                 const std::string& unit_name, const std::string& cell) {
  if (axis.empty()) throw std::runtime_error(cell + " has an empty " + quantity + " axis");
  for (double end : {axis.front(), axis.back()}) {
    double digit = std::pow(10.0, std::floor(std::log10(std::fabs(end))) - 5);
    if (std::fabs(value - end) <= 0.5 * digit) return end;
  }
  if (!(value >= axis.front() && value <= axis.back()))
    throw std::invalid_argument(quantity + " " + printed(value / unit, 8) + " " + unit_name + " is outside the " +
                                quantity + " axis of " + cell + ", " + printed(axis.front() / unit) + " " + unit_name +
                                " to " + printed(axis.back() / unit) + " " + unit_name);
  return value;
}

Answer Calculator::answer(const Query& query) {
  if (!(query.duty >= 0.0 && query.duty <= 1.0)) throw std::invalid_argument("duty factor must lie in [0, 1]");
  if (!(query.time_s >= 0.0) || !std::isfinite(query.time_s))
    throw std::invalid_argument("stress time must be finite and not negative");
  if (!last_.entry || query.cell != last_.cell || query.related != last_.related || query.output != last_.output ||
      query.when != last_.when || query.duty != last_.duty || query.time_s != last_.time_s) {
    CellEntry& found = cell(query.cell);
    auto pins = found.arcs.find(query.related + ":" + query.output);
    if (pins == found.arcs.end())
      throw std::invalid_argument(query.cell + " has no arc from " + query.related + " to " + query.output);
    const ArcResult* arc = pick_state(pins->second, query);
    const ShiftEntry& shift = shifts(found, query.duty, query.time_s);
    last_ = {&found, arc, &shift, query.cell, query.related, query.output, query.when, query.duty, query.time_s};
  }
  CellEntry& entry = *last_.entry;
  const ArcResult& arc = *last_.arc;
  const ShiftEntry& shift = *last_.shift;
  double slew_s = onto_axis(query.slew_s, entry.model.slews_s, "slew", 1e-12, "ps", query.cell);
  double load_f = onto_axis(query.load_f, entry.model.loads_f, "load", 1e-15, "fF", query.cell);
  if (zeros_.size() != entry.model.groups.size()) zeros_.assign(entry.model.groups.size(), 0.0);

  int delay = query.rising ? delay_rise : delay_fall;
  int slew = query.rising ? transition_rise : transition_fall;
  if (!query.with_sigma) {
    ArcValues fresh = evaluate_arc(entry.model, arc, slew_s, load_f, zeros_);
    ArcValues aged = evaluate_arc(entry.model, arc, slew_s, load_f, shift.groups);
    return {fresh[delay], fresh[slew], aged[delay], aged[slew], 0.0, 0.0, 0.0, 0.0, &shift.devices};
  }

  // values and sigma in one pass a stress
  ArcSigmaValues fresh =
      evaluate_arc_sigma(entry.model, arc, slew_s, load_f, zeros_, shift.fresh_sigmas);
  ArcSigmaValues aged =
      evaluate_arc_sigma(entry.model, arc, slew_s, load_f, shift.groups, shift.aged_sigmas);
  return {fresh.values[delay], fresh.values[slew], aged.values[delay], aged.values[slew],
          fresh.sigma[delay],  fresh.sigma[slew],  aged.sigma[delay],  aged.sigma[slew],
          &shift.devices};
}

}  // namespace jiwear
