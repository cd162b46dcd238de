// Arc kinds and labels, step and load helpers, direct arc runs and the JSON forms of a characterisation
#include "jiwear/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "jiwear/netlist.hpp"
#include "runs.hpp"

namespace fs = std::filesystem;

namespace jiwear {

using namespace detail;

std::string arc_label(const std::string& related, const std::string& output, const std::string& when) {
  return related + "->" + output + (when.empty() ? "" : " when " + when);
}

std::string arc_label(const ArcResult& arc) { return arc_label(arc.related, arc.output, arc.when); }

std::string arc_folder(const ArcResult& arc) {
  std::string name = arc.related + "_" + arc.output;
  if (!arc.when.empty()) name += "_" + arc.when;
  for (char& c : name) {
    if (c == '!') c = 'n';
    else if (c == '&') c = '_';
  }
  return name;
}

std::vector<std::map<std::string, bool>> sides_of(const ArcResult& arc) {
  std::vector<std::map<std::string, bool>> sides;
  for (const auto& state : arc.states) sides.push_back(state.side);
  return sides;
}

ArcKind arc_kind(const std::vector<bool>& state_positive) {
  if (state_positive.empty()) throw std::runtime_error("an arc without a sensitising state has no kind");
  for (bool positive : state_positive)
    if (positive != state_positive.front()) return ArcKind::non_unate;
  return ArcKind::unate;
}

std::vector<std::vector<std::size_t>> timing_groups(const std::vector<bool>& state_positive) {
  std::vector<std::vector<std::size_t>> groups;
  switch (arc_kind(state_positive)) {
    case ArcKind::unate:
      groups.emplace_back();
      for (std::size_t k = 0; k < state_positive.size(); ++k) groups.back().push_back(k);
      break;
    case ArcKind::non_unate:
      for (std::size_t k = 0; k < state_positive.size(); ++k) groups.push_back({k});
      break;
  }
  return groups;
}

std::string when_of(const std::map<std::string, bool>& side) {
  if (side.empty()) throw std::runtime_error("a state without side inputs has no when");
  std::string text;
  for (const auto& [pin, level] : side) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  return text;
}

std::string sdf_cond_of(const std::map<std::string, bool>& side) {
  if (side.empty()) throw std::runtime_error("a state without side inputs has no sdf_cond");
  std::string text;
  for (const auto& [pin, level] : side)
    text += (text.empty() ? "" : " && ") + pin + " == 1'b" + (level ? "1" : "0");
  return text;
}

spice::Thresholds thresholds_of(const LibertyHeader& header) {
  return {header.input_threshold_pct_rise / 100.0,      header.input_threshold_pct_fall / 100.0,
          header.output_threshold_pct_rise / 100.0,     header.output_threshold_pct_fall / 100.0,
          header.slew_lower_threshold_pct_rise / 100.0, header.slew_lower_threshold_pct_fall / 100.0,
          header.slew_upper_threshold_pct_rise / 100.0, header.slew_upper_threshold_pct_fall / 100.0,
          header.slew_derate_from_library};
}

double interpolate(const std::vector<double>& slews, const std::vector<double>& loads, const Table& table, double slew,
                   double load) {
  if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error("interpolate: axis with fewer than two points");
  if (slew < slews.front() || slew > slews.back())
    throw std::runtime_error("slew " + number(slew) + " outside " + number(slews.front()) + " .. " + number(slews.back()));
  if (load < loads.front() || load > loads.back())
    throw std::runtime_error("load " + number(load) + " outside " + number(loads.front()) + " .. " + number(loads.back()));
  if (table.size() != slews.size()) throw std::runtime_error("interpolate: table rows differ from the slew axis");
  for (const auto& row : table)
    if (row.size() != loads.size()) throw std::runtime_error("interpolate: table columns differ from the load axis");
  std::size_t i = interval_of(slews, slew);
  std::size_t j = interval_of(loads, load);
  double x = (slew - slews[i]) / (slews[i + 1] - slews[i]);
  double y = (load - loads[j]) / (loads[j + 1] - loads[j]);
  return (1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j] + (1 - x) * y * table[i][j + 1] +
         x * y * table[i + 1][j + 1];
}

std::vector<ArcTransition> smallest_load_transitions(const Kit& kit, const CornerConfig& corner,
                                                     const CellConfig& cell, const std::string& netlist,
                                                     const std::string& logic_netlist, double slew_s,
                                                     const CharacteriseOptions& options, const std::string& stage) {
  Prepared prepared = prepare(kit, corner, cell, netlist, logic_netlist, options);
  CellContext context = context_of(kit, corner, cell, prepared, netlist, options);
  const std::vector<ArcSetup>& arcs = prepared.arcs;
  std::vector<std::vector<Point>> wanted(arcs.size(), {Point{slew_s, options.min_load_f}});
  Results results;
  simulate(context, arcs, wanted, [=](double) { return 1e-9 + 6.0 * slew_s; }, stage, results,
           options.reference_step);
  std::vector<ArcTransition> out;
  for (std::size_t a = 0; a < arcs.size(); ++a) {
    const Measured& m = results.at({a, wanted[a].front()});
    out.push_back({label_of(arcs[a]), true, m.transition_rise});
    out.push_back({label_of(arcs[a]), false, m.transition_fall});
  }
  return out;
}

std::vector<PointResult> simulate_arc_points(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                             const std::string& netlist, const std::string& logic_netlist,
                                             const std::string& related, const std::string& output,
                                             const std::vector<ArcPoint>& points, double settle_s,
                                             const CharacteriseOptions& options, const std::string& stage,
                                             const std::vector<std::map<std::string, bool>>& sides) {
  LibertyHeader header = read_liberty_header(kit.process(corner).header);
  spice::Thresholds thresholds = thresholds_of(header);
  Subcircuit subcircuit = read_subcircuit(netlist, cell.name, kit.flavours, kit.length_unit);
  Subcircuit logic = read_subcircuit(logic_netlist, cell.name, kit.flavours, kit.length_unit);
  std::vector<ArcSetup> found;
  for (const auto& arc : sensitised_arcs(logic, kit.supplies, cell))
    if (arc.related == related && arc.output == output) found.push_back(arc);
  if (found.empty()) throw std::runtime_error(cell.name + ": " + related + " does not switch " + output);

  // keep the states asked for
  if (!sides.empty()) {
    std::vector<ArcSetup> kept;
    for (const auto& side : sides) {
      auto state = std::find_if(found.begin(), found.end(), [&](const ArcSetup& arc) { return arc.side == side; });
      if (state == found.end())
        throw std::runtime_error(cell.name + ": " + related + " does not switch " + output + " when " +
                                 (side.empty() ? std::string("no side input is set") : when_of(side)));
      kept.push_back(*state);
    }
    found = kept;
  }

  CellContext context{kit, corner, cell, subcircuit, netlist, {}, thresholds, options,
                      spice::read_text((fs::path(kit.root) / options.deck_template).string()),
                      header.slew_derate_from_library / (thresholds.slew_upper_rise - thresholds.slew_lower_rise),
                      options.models.empty() ? section_library(kit, corner, options.work_folder) : options.models};
  // every side state at every point; the slowest state counts, quantity by quantity
  std::vector<std::vector<Point>> wanted(found.size());
  for (const auto& point : points) {
    context.shift_sets.push_back(point.shifts_v);
    for (auto& list : wanted) list.push_back({point.slew_s, point.load_f, context.shift_sets.size() - 1});
  }
  Results results;
  simulate(context, found, wanted, [=](double) { return settle_s; }, stage, results, options.time_step);
  std::vector<PointResult> out;
  for (std::size_t p = 0; p < points.size(); ++p) {
    std::vector<PointResult> states;
    for (std::size_t a = 0; a < found.size(); ++a) {
      const Measured& m = results.at({a, wanted[a][p]});
      states.push_back({m.delay_rise, m.transition_rise, m.delay_fall, m.transition_fall, m.charge_rise, m.charge_fall});
    }
    out.push_back(slowest_state(states));
  }
  return out;
}

// Three times the transition left the output 1% off its rail when the second edge of a two-edge run started, which
// moved that edge's delay by 0.3%. measure_edge still refuses an output that has not settled, so a short window is
// an error, never a quiet miss.
double settle_window(const std::vector<double>& loads, const std::vector<double>& transitions, double load) {
  if (loads.size() < 2 || loads.size() != transitions.size()) throw std::runtime_error("settle table is empty");
  double transition = transitions.back();
  if (load <= loads.front()) transition = transitions.front();
  for (std::size_t k = 1; k < loads.size(); ++k)
    if (load >= loads[k - 1] && load <= loads[k]) {
      transition =
          transitions[k - 1] + (transitions[k] - transitions[k - 1]) * (load - loads[k - 1]) / (loads[k] - loads[k - 1]);
      break;
    }
  return 300e-12 + 5.0 * transition;
}

std::string describe(const TimeStep& step) {
  std::ostringstream text;
  text << "maximum step " << step.max_step_s * 1e12 << " ps";
  text << ", trtol " << step.trtol << ", reltol " << step.reltol << ", method " << step.method;
  return text.str();
}


const StepTrial& cheapest_within(const std::vector<StepTrial>& trials, double bound_s) {
  const StepTrial* best = nullptr;
  for (const auto& trial : trials) {
    if (trial.iterations <= 0) throw std::runtime_error("time step trial " + describe(trial.setting) + " has no cost");
    if (!(trial.worst_s <= bound_s)) continue;
    if (!best || trial.iterations < best->iterations) best = &trial;
  }
  if (!best) throw std::runtime_error("no time step setting within " + number(bound_s * 1e12) + " ps of the reference");
  return *best;
}

StepVerdict judge_step(const PointResult& coarse, const PointResult& fine, double bound_s) {
  static const char* quantity_names[quantity_count] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  ArcValues first = {coarse.delay_rise_s, coarse.transition_rise_s, coarse.delay_fall_s, coarse.transition_fall_s};
  ArcValues second = {fine.delay_rise_s, fine.transition_rise_s, fine.delay_fall_s, fine.transition_fall_s};
  StepVerdict verdict{0.0, quantity_names[0], true};
  for (int q = 0; q < quantity_count; ++q) {
    if (!std::isfinite(first[q]) || !std::isfinite(second[q]))
      throw std::runtime_error(std::string("step check: non-finite ") + quantity_names[q]);
    double difference = std::fabs(first[q] - second[q]);
    if (difference > verdict.largest_s) verdict = {difference, quantity_names[q], true};
  }
  verdict.pass = verdict.largest_s <= bound_s;
  return verdict;
}

StepVerdict worst_step(const std::vector<PointResult>& coarse, const std::vector<PointResult>& fine, double bound_s) {
  if (coarse.empty() || coarse.size() != fine.size())
    throw std::runtime_error("step check: " + std::to_string(coarse.size()) + " points against " +
                             std::to_string(fine.size()));
  StepVerdict worst = judge_step(coarse[0], fine[0], bound_s);
  for (std::size_t p = 1; p < coarse.size(); ++p) {
    StepVerdict verdict = judge_step(coarse[p], fine[p], bound_s);
    verdict.point = p;
    if (verdict.largest_s > worst.largest_s) worst = verdict;
  }
  return worst;
}

PointResult slowest_state(const std::vector<PointResult>& states) {
  if (states.empty()) throw std::runtime_error("slowest_state: no side state");
  PointResult worst = states.front();
  for (const auto& value : states) {
    worst.delay_rise_s = std::max(worst.delay_rise_s, value.delay_rise_s);
    worst.transition_rise_s = std::max(worst.transition_rise_s, value.transition_rise_s);
    worst.delay_fall_s = std::max(worst.delay_fall_s, value.delay_fall_s);
    worst.transition_fall_s = std::max(worst.transition_fall_s, value.transition_fall_s);
  }
  return worst;
}

double smallest_load_reaching(const std::vector<LoadCurve>& curves, double max_slew_s) {
  if (curves.empty()) throw std::runtime_error("load search: no output transition to follow");
  double smallest = 0.0;
  for (const auto& curve : curves) {
    const auto& loads = curve.loads_f;
    const auto& transitions = curve.transitions_s;
    if (loads.size() < 2 || loads.size() != transitions.size())
      throw std::runtime_error("load search: " + curve.name + " has fewer than two points or unmatched columns");
    double found = 0.0;
    for (std::size_t k = 1; k < loads.size(); ++k) {
      if (!(loads[k] > loads[k - 1])) throw std::runtime_error("load search: loads of " + curve.name + " do not rise");
      if (!std::isfinite(transitions[k - 1]) || !std::isfinite(transitions[k]))
        throw std::runtime_error("load search: non-finite transition on " + curve.name);
      if (transitions[k - 1] < max_slew_s && transitions[k] >= max_slew_s) {
        found = loads[k - 1] +
                (loads[k] - loads[k - 1]) * (max_slew_s - transitions[k - 1]) / (transitions[k] - transitions[k - 1]);
        break;
      }
    }
    if (found <= 0.0)
      throw std::runtime_error(curve.name + " output transition never reaches " + number(max_slew_s) +
                               " s within the load search, up to " + number(loads.back()) + " F");
    if (smallest == 0.0 || found < smallest) smallest = found;
  }
  return smallest;
}

void check_between_points(const CellResult& cell, const CharacteriseOptions& options) {
  if (!std::isfinite(cell.worst_between_points_of_bound))
    throw std::runtime_error(cell.cell + ": the between-points error is not finite");
  if (!std::isfinite(cell.worst_shift_between_points_of_bound))
    throw std::runtime_error(cell.cell + ": the between-points error of the aged-minus-fresh change is not finite");
  if (cell.worst_between_points_of_bound <= 1.0) return;
  std::ostringstream text;
  text << cell.cell << ": refinement stopped with interpolation " << std::setprecision(3)
       << cell.worst_between_points_of_bound << " times its bound of " << options.between_points_pct << "% or "
       << options.between_points_ps << " ps off ngspice between grid points (" << cell.worst_between_points_at
       << "); raise the cap of rounds or points an axis";
  throw std::runtime_error(text.str());
}

std::vector<double> split_worst_intervals(const std::vector<double>& axis, const std::map<std::size_t, double>& misses,
                                          int max_points) {
  std::vector<std::pair<double, std::size_t>> order;
  for (const auto& [interval, of_target] : misses) {
    if (interval + 1 >= axis.size()) throw std::runtime_error("split_worst_intervals: interval past the axis");
    if (!std::isfinite(of_target)) throw std::runtime_error("split_worst_intervals: a miss that is not a number");
    order.push_back({of_target, interval});
  }
  std::stable_sort(order.begin(), order.end(), [](const auto& first, const auto& second) { return first.first > second.first; });
  std::vector<double> out = axis;
  for (const auto& [of_target, interval] : order) {
    if (out.size() >= std::size_t(std::max(max_points, 0))) break;
    out.push_back(0.5 * (axis[interval] + axis[interval + 1]));
  }
  std::sort(out.begin(), out.end());
  return out;
}

namespace {

nlohmann::json tables_json(const std::array<Table, quantity_count>& tables) {
  return {{"cell_rise", tables[delay_rise]},
          {"rise_transition", tables[transition_rise]},
          {"cell_fall", tables[delay_fall]},
          {"fall_transition", tables[transition_fall]}};
}

std::array<Table, quantity_count> tables_from(const nlohmann::json& j) {
  return {j.at("cell_rise").get<Table>(), j.at("rise_transition").get<Table>(), j.at("cell_fall").get<Table>(),
          j.at("fall_transition").get<Table>()};
}

nlohmann::json step_json(const TimeStep& step) {
  return {{"max_step_s", step.max_step_s},
          {"trtol", step.trtol},
          {"reltol", step.reltol},
          {"method", step.method}};
}

TimeStep step_from(const nlohmann::json& j) {
  TimeStep step{j.at("max_step_s"), j.at("trtol"), j.at("reltol"), j.at("method")};
  if (!(step.max_step_s > 0.0) || !(step.trtol > 0.0) || !(step.reltol > 0.0) ||
      (step.method != "trap" && step.method != "gear"))
    throw std::runtime_error("time step " + describe(step) + " is not a setting");
  return step;
}

nlohmann::json trials_json(const std::vector<StepTrial>& trials) {
  nlohmann::json rows = nlohmann::json::array();
  for (const auto& trial : trials)
    rows.push_back({{"setting", step_json(trial.setting)},
                    {"worst_ps", trial.worst_s * 1e12},
                    {"worst_at", trial.worst_at},
                    {"iterations", trial.iterations}});
  return rows;
}

std::vector<StepTrial> trials_from(const nlohmann::json& rows) {
  std::vector<StepTrial> trials;
  for (const auto& trial : rows)
    trials.push_back({step_from(trial.at("setting")), trial.at("worst_ps").get<double>() * 1e-12, trial.at("worst_at"),
                      trial.at("iterations")});
  return trials;
}


}  // namespace

namespace {

const char* const quantity_keys[quantity_count] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

nlohmann::json ramp_json(const RampResponse& response) {
  nlohmann::json rows = nlohmann::json::array();
  for (const auto& row : response.rows) {
    nlohmann::json knots = nlohmann::json::array();
    for (const auto& knot : row.knots) knots.push_back({knot.load_f, knot.margin_v, knot.linear, knot.quadratic});
    nlohmann::json entry{{"knots", knots}};
    if (row.by_load) entry["by_load"] = true;
    rows.push_back(entry);
  }
  return {{"group", response.group}, {"quantity", quantity_keys[response.quantity]}, {"rows", rows}};
}

RampResponse ramp_from(const nlohmann::json& j) {
  RampResponse response;
  response.group = j.at("group").get<std::size_t>();
  std::string quantity = j.at("quantity");
  auto found = std::find(std::begin(quantity_keys), std::end(quantity_keys), quantity);
  if (found == std::end(quantity_keys)) throw std::runtime_error("ramp-end knots of the unknown quantity " + quantity);
  response.quantity = static_cast<int>(found - std::begin(quantity_keys));
  for (const auto& entry : j.at("rows")) {
    RampRow row;
    row.by_load = entry.value("by_load", false);
    for (const auto& knot : entry.at("knots")) {
      if (!knot.is_array() || knot.size() != 4) throw std::runtime_error("a ramp-end knot is not four numbers");
      row.knots.push_back({knot[0].get<double>(), knot[1].get<double>(), knot[2].get<double>(), knot[3].get<double>()});
    }
    response.rows.push_back(row);
  }
  return response;
}

}  // namespace

nlohmann::json to_json(const CellResult& r) {
  nlohmann::json j;
  j["cell"] = r.cell;
  j["corner"] = r.corner;
  j["vdd_v"] = r.vdd;
  j["ramp_per_slew"] = r.ramp_per_slew;
  j["slews_s"] = r.slews_s;
  j["loads_f"] = r.loads_f;
  j["sensitivity_slews"] = r.sensitivity_slews;
  j["sensitivity_loads"] = r.sensitivity_loads;
  j["functions"] = r.functions;
  j["worst_between_points_pct"] = r.worst_between_points_pct;
  j["worst_between_points_ps"] = r.worst_between_points_ps;
  j["worst_between_points_of_bound"] = r.worst_between_points_of_bound;
  j["worst_between_points_at"] = r.worst_between_points_at;
  j["worst_shift_between_points_of_bound"] = r.worst_shift_between_points_of_bound;
  j["worst_shift_between_points_at"] = r.worst_shift_between_points_at;
  j["transients"] = r.transients;
  j["iterations"] = r.iterations;
  j["time_step"] = step_json(r.time_step);
  j["time_step_points"] = r.time_step_points;
  j["time_step_trials"] = trials_json(r.time_step_trials);
  j["settle_loads_f"] = r.settle_loads_f;
  j["settle_transitions_s"] = r.settle_transitions_s;
  for (const auto& [pin, cap] : r.capacitance) j["capacitance_f"][pin] = {{"rise", cap.rise_f}, {"fall", cap.fall_f}};
  j["groups"] = nlohmann::json::array();
  for (const auto& g : r.groups)
    j["groups"].push_back({{"name", g.name},
                           {"type", g.type == DeviceType::nmos ? "nmos" : "pmos"},
                           {"gate", g.gate},
                           {"devices", g.devices},
                           {"weights", g.weights},
                           {"model", g.model},
                           {"length_nm", g.length_nm},
                           {"width_nm", g.width_nm},
                           {"vth_v", g.vth_v}});
  j["arcs"] = nlohmann::json::array();
  for (const auto& arc : r.arcs) {
    nlohmann::json a;
    a["related"] = arc.related;
    a["output"] = arc.output;
    a["sense"] = arc.sense;
    if (!arc.when.empty()) {
      a["when"] = arc.when;
      a["sdf_cond"] = arc.sdf_cond;
    }
    a["centre_of_bound"] = arc.centre_of_bound;
    a["centre_at"] = arc.centre_at;
    a["liberty"] = tables_json({arc.rise.delay_s, arc.rise.transition_s, arc.fall.delay_s, arc.fall.transition_s});
    for (const auto& state : arc.states) {
      nlohmann::json st;
      st["side_state"] = state.side;
      st["positive"] = state.positive;
      st["fresh"] = tables_json(state.fresh);
      st["groups"] = nlohmann::json::array();
      for (const auto& response : state.groups) {
        nlohmann::json g{{"zero", response.zero}};
        if (!response.zero) {
          g["linear"] = tables_json(response.linear);
          g["quadratic"] = tables_json(response.quadratic);
          if (response.full_curvature) g["full_curvature"] = true;
          if (!response.spread[0].empty()) g["spread"] = tables_json(response.spread);
        }
        st["groups"].push_back(g);
      }
      if (!state.ramp_end[edge_rise].empty() || !state.ramp_end[edge_fall].empty())
        st["ramp_end"] = {{"rise", state.ramp_end[edge_rise]}, {"fall", state.ramp_end[edge_fall]}};
      st["ramp"] = nlohmann::json::array();
      for (const auto& response : state.ramp) st["ramp"].push_back(ramp_json(response));
      st["couplings"] = nlohmann::json::array();
      for (const auto& coupling : state.couplings)
        st["couplings"].push_back(
            {{"first", coupling.first}, {"second", coupling.second}, {"product", tables_json(coupling.product)}});
      a["states"].push_back(st);
    }
    j["arcs"].push_back(a);
  }
  return j;
}

CellResult cell_result_from_json(const nlohmann::json& j) {
  CellResult r;
  try {
    r.cell = j.at("cell");
    r.corner = j.at("corner");
    r.vdd = j.at("vdd_v");
    r.ramp_per_slew = j.at("ramp_per_slew");
    r.slews_s = j.at("slews_s").get<std::vector<double>>();
    r.loads_f = j.at("loads_f").get<std::vector<double>>();
    r.sensitivity_slews = j.at("sensitivity_slews").get<std::vector<std::size_t>>();
    r.sensitivity_loads = j.at("sensitivity_loads").get<std::vector<std::size_t>>();
    r.functions = j.at("functions").get<std::map<std::string, std::string>>();
    r.worst_between_points_pct = j.at("worst_between_points_pct");
    r.worst_between_points_ps = j.at("worst_between_points_ps");
    r.worst_between_points_of_bound = j.at("worst_between_points_of_bound");
    r.worst_between_points_at = j.at("worst_between_points_at");
    r.worst_shift_between_points_of_bound = j.at("worst_shift_between_points_of_bound");
    r.worst_shift_between_points_at = j.at("worst_shift_between_points_at");
    r.transients = j.at("transients");
    r.iterations = j.at("iterations");
    r.time_step = step_from(j.at("time_step"));
    r.time_step_points = j.at("time_step_points").get<std::vector<std::pair<double, double>>>();
    r.time_step_trials = trials_from(j.at("time_step_trials"));
    r.settle_loads_f = j.at("settle_loads_f").get<std::vector<double>>();
    r.settle_transitions_s = j.at("settle_transitions_s").get<std::vector<double>>();
    for (const auto& [pin, cap] : j.at("capacitance_f").items())
      r.capacitance[pin] = {cap.at("rise").get<double>(), cap.at("fall").get<double>()};
    for (const auto& g : j.at("groups")) {
      GroupInfo group;
      group.name = g.at("name");
      std::string type = g.at("type");
      if (type != "nmos" && type != "pmos") throw std::runtime_error("group type '" + type + "'");
      group.type = type == "nmos" ? DeviceType::nmos : DeviceType::pmos;
      group.gate = g.at("gate");
      group.devices = g.at("devices").get<std::vector<std::string>>();
      group.weights = g.at("weights").get<std::vector<double>>();
      group.model = g.at("model");
      group.length_nm = g.at("length_nm");
      group.width_nm = g.at("width_nm");
      group.vth_v = g.at("vth_v");
      if (group.devices.empty() || group.devices.size() != group.weights.size())
        throw std::runtime_error("group " + group.name + " has no devices or unmatched weights");
      r.groups.push_back(group);
    }
    for (const auto& a : j.at("arcs")) {
      ArcResult arc;
      arc.related = a.at("related");
      arc.output = a.at("output");
      arc.sense = a.at("sense");
      arc.when = a.value("when", "");
      arc.sdf_cond = a.value("sdf_cond", "");
      if (arc.when.empty() != arc.sdf_cond.empty())
        throw std::runtime_error("arc " + arc.related + " to " + arc.output + " has a when without an sdf_cond");
      arc.centre_of_bound = a.at("centre_of_bound");
      arc.centre_at = a.at("centre_at");
      auto liberty = tables_from(a.at("liberty"));
      arc.rise = {liberty[delay_rise], liberty[transition_rise]};
      arc.fall = {liberty[delay_fall], liberty[transition_fall]};
      for (const auto& st : a.at("states")) {
        StateTables state;
        state.side = st.at("side_state").get<std::map<std::string, bool>>();
        state.positive = st.at("positive");
        state.fresh = tables_from(st.at("fresh"));
        for (const auto& g : st.at("groups")) {
          Sensitivity response;
          response.zero = g.at("zero");
          if (!response.zero) {
            response.linear = tables_from(g.at("linear"));
            response.quadratic = tables_from(g.at("quadratic"));
            response.full_curvature = g.value("full_curvature", false);
            if (g.contains("spread")) response.spread = tables_from(g.at("spread"));
          }
          state.groups.push_back(response);
        }
        if (st.contains("ramp_end")) {
          state.ramp_end[edge_rise] = st.at("ramp_end").at("rise").get<Table>();
          state.ramp_end[edge_fall] = st.at("ramp_end").at("fall").get<Table>();
        }
        for (const auto& response : st.at("ramp")) state.ramp.push_back(ramp_from(response));
        for (const auto& c : st.at("couplings")) {
          Coupling coupling;
          coupling.first = c.at("first");
          coupling.second = c.at("second");
          if (coupling.first >= r.groups.size() || coupling.second >= r.groups.size())
            throw std::runtime_error("coupling of arc " + arc.related + " names a group that does not exist");
          coupling.product = tables_from(c.at("product"));
          state.couplings.push_back(coupling);
        }
        if (state.groups.size() != r.groups.size())
          throw std::runtime_error("arc " + arc.related + " state has " + std::to_string(state.groups.size()) +
                                   " group responses for " + std::to_string(r.groups.size()) + " groups");
        arc.states.push_back(state);
      }
      if (arc.states.empty()) throw std::runtime_error("arc " + arc.related + " has no state");
      r.arcs.push_back(arc);
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(std::string("characterisation result does not parse: ") + error.what());
  }
  check_model(r);
  return r;
}


nlohmann::json to_json(const CellSetup& setup) {
  return {{"phase", "setup"},
          {"cell", setup.cell},
          {"corner", setup.corner},
          {"arcs", setup.arcs},
          {"slews_s", setup.slews_s},
          {"loads_f", setup.loads_f},
          {"settle_loads_f", setup.settle_loads_f},
          {"settle_transitions_s", setup.settle_transitions_s},
          {"time_step", step_json(setup.time_step)},
          {"time_step_points", setup.time_step_points},
          {"time_step_trials", trials_json(setup.time_step_trials)},
          {"worst_between_points_pct", setup.worst_between_points_pct},
          {"worst_between_points_ps", setup.worst_between_points_ps},
          {"worst_between_points_of_bound", setup.worst_between_points_of_bound},
          {"worst_between_points_at", setup.worst_between_points_at},
          {"transients", setup.transients},
          {"iterations", setup.iterations},
          {"runs", setup.runs}};
}

CellSetup cell_setup_from_json(const nlohmann::json& j) {
  CellSetup setup;
  try {
    if (j.at("phase") != "setup") throw std::runtime_error("not a setup file");
    setup.cell = j.at("cell");
    setup.corner = j.at("corner");
    setup.arcs = j.at("arcs").get<std::vector<std::string>>();
    setup.slews_s = j.at("slews_s").get<std::vector<double>>();
    setup.loads_f = j.at("loads_f").get<std::vector<double>>();
    setup.settle_loads_f = j.at("settle_loads_f").get<std::vector<double>>();
    setup.settle_transitions_s = j.at("settle_transitions_s").get<std::vector<double>>();
    setup.time_step = step_from(j.at("time_step"));
    setup.time_step_points = j.at("time_step_points").get<std::vector<std::pair<double, double>>>();
    setup.time_step_trials = trials_from(j.at("time_step_trials"));
    setup.worst_between_points_pct = j.at("worst_between_points_pct");
    setup.worst_between_points_ps = j.at("worst_between_points_ps");
    setup.worst_between_points_of_bound = j.at("worst_between_points_of_bound");
    setup.worst_between_points_at = j.at("worst_between_points_at");
    setup.transients = j.at("transients");
    setup.iterations = j.at("iterations");
    setup.runs = j.at("runs");
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(std::string("setup does not parse: ") + error.what());
  }
  if (setup.slews_s.size() < 2 || setup.loads_f.size() < 2 || !setup.runs.is_array())
    throw std::runtime_error("setup of " + setup.cell + " has an axis of fewer than two points or no runs");
  return setup;
}

nlohmann::json to_json(const CellSweep& sweep) {
  return {{"phase", "sweep"},
          {"cell", sweep.cell},
          {"corner", sweep.corner},
          {"related", sweep.related},
          {"transients", sweep.transients},
          {"iterations", sweep.iterations},
          {"runs", sweep.runs}};
}

CellSweep cell_sweep_from_json(const nlohmann::json& j) {
  CellSweep sweep;
  try {
    if (j.at("phase") != "sweep") throw std::runtime_error("not a sweep file");
    sweep.cell = j.at("cell");
    sweep.corner = j.at("corner");
    sweep.related = j.at("related").get<std::vector<std::string>>();
    sweep.transients = j.at("transients");
    sweep.iterations = j.at("iterations");
    sweep.runs = j.at("runs");
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(std::string("sweep does not parse: ") + error.what());
  }
  if (sweep.related.empty() || !sweep.runs.is_array())
    throw std::runtime_error("sweep of " + sweep.cell + " names no input or has no runs");
  return sweep;
}

}  // namespace jiwear
