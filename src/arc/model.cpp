// Arc model: transistor groups and the shift response
#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "jiwear/characterise.hpp"
#include "jiwear/spice.hpp"

namespace jiwear {

namespace {

std::string millivolts(double volts) {
  std::ostringstream out;
  out << volts * 1e3 << " mV";
  return out.str();
}

std::vector<double> pick(const std::vector<double>& axis, const std::vector<std::size_t>& indices) {
  std::vector<double> out;
  for (std::size_t i : indices) {
    if (i >= axis.size()) throw std::runtime_error("sensitivity index past the end of its axis");
    out.push_back(axis[i]);
  }
  return out;
}

}  // namespace

std::pair<double, double> quadratic_through(double first, double second, double step) {
  if (!(step > 0.0)) throw std::invalid_argument("shift step must be positive");
  return {(4.0 * first - second) / (2.0 * step), (second - 2.0 * first) / (2.0 * step * step)};
}

double coupling_through(double first_excess, double second_excess, double step) {
  if (!(step > 0.0)) throw std::invalid_argument("shift step must be positive");
  // minimise (e1 - c s^2)^2 + (e2 - 4 c s^2)^2
  return (first_excess + 4.0 * second_excess) / (17.0 * step * step);
}

std::vector<GroupInfo> transistor_groups(const Subcircuit& cell, const std::string& device_fits) {
  // flavour fits by model, width and length
  std::map<std::tuple<std::string, long, long>, double> vth;
  try {
    nlohmann::json fits = nlohmann::json::parse(spice::read_text(device_fits));
    for (const auto& flavour : fits.at("flavours"))
      vth[{flavour.at("model").get<std::string>(), std::lround(flavour.at("width_nm").get<double>()),
           std::lround(flavour.at("length_nm").get<double>())}] = flavour.at("fit").at("vth_v").get<double>();
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(device_fits + " does not parse: " + error.what());
  }

  // fingers in parallel: same type, gate and unordered source-drain pair
  std::map<std::tuple<int, std::string, std::string, std::string>, std::size_t> index;
  std::vector<GroupInfo> groups;
  for (const auto& device : cell.transistors) {
    std::string low = std::min(device.source, device.drain);
    std::string high = std::max(device.source, device.drain);
    auto key = std::make_tuple(static_cast<int>(device.type), device.gate, low, high);
    auto found = index.find(key);
    if (found == index.end()) {
      auto fit = vth.find({device.model, std::lround(device.width_nm), std::lround(device.length_nm)});
      if (fit == vth.end())
        throw std::runtime_error(device_fits + " has no fit of " + device.model + " at W " +
                                 std::to_string(device.width_nm) + " nm, L " + std::to_string(device.length_nm) +
                                 " nm, which " + cell.name + " " + device.name + " needs");
      GroupInfo group;
      group.type = device.type;
      group.gate = device.gate;
      group.model = device.model;
      group.length_nm = device.length_nm;
      group.width_nm = device.width_nm;
      group.vth_v = fit->second;
      index[key] = groups.size();
      groups.push_back(group);
      found = index.find(key);
    }
    GroupInfo& group = groups[found->second];
    if (group.model != device.model || std::lround(group.length_nm) != std::lround(device.length_nm))
      throw std::runtime_error(cell.name + ": fingers of one group differ in flavour or length at " + device.name);
    group.devices.push_back(device.name);
    group.weights.push_back(device.width_nm * device.multiplier);
  }
  for (auto& group : groups) {
    group.name.clear();
    for (const auto& device : group.devices) group.name += (group.name.empty() ? "" : "+") + device;
  }
  return groups;
}

std::vector<std::size_t> switching_groups(const Subcircuit& cell, const Supplies& supplies,
                                          const std::vector<GroupInfo>& groups, const std::string& related,
                                          const std::string& output, bool output_rising, bool input_rising) {
  // nets that the output reaches over source and drain, stopping at the supplies
  std::set<std::string> rails(supplies.power.begin(), supplies.power.end());
  rails.insert(supplies.ground.begin(), supplies.ground.end());
  std::set<std::string> reached{output};
  for (bool grew = true; grew;) {
    grew = false;
    for (const auto& device : cell.transistors)
      for (const auto& [from, to] : {std::make_pair(device.source, device.drain), std::make_pair(device.drain, device.source)})
        if (reached.count(from) && !rails.count(from) && !rails.count(to) && reached.insert(to).second) grew = true;
  }

  // the related pin's groups in that stage that the edge turns on towards the new rail
  std::vector<std::size_t> out;
  if (output_rising == input_rising) return out;
  DeviceType wanted = output_rising ? DeviceType::pmos : DeviceType::nmos;
  for (std::size_t g = 0; g < groups.size(); ++g) {
    if (groups[g].gate != related || groups[g].type != wanted) continue;
    bool in_stage = false;
    for (const auto& device : cell.transistors)
      if (std::find(groups[g].devices.begin(), groups[g].devices.end(), device.name) != groups[g].devices.end())
        in_stage = in_stage || reached.count(device.source) || reached.count(device.drain);
    if (in_stage) out.push_back(g);
  }
  return out;
}

std::vector<double> group_shifts(const CellResult& cell, const std::map<std::string, double>& device_shifts_v) {
  std::map<std::string, bool> used;
  for (const auto& [name, shift] : device_shifts_v) used[name] = false;
  std::vector<double> out;
  for (const auto& group : cell.groups) {
    double sum = 0.0, weight = 0.0;
    for (std::size_t i = 0; i < group.devices.size(); ++i) {
      auto found = device_shifts_v.find(group.devices[i]);
      if (found == device_shifts_v.end())
        throw std::runtime_error(cell.cell + ": no shift given for transistor " + group.devices[i]);
      used[group.devices[i]] = true;
      sum += group.weights[i] * found->second;
      weight += group.weights[i];
    }
    double shift = sum / weight;
    double headroom = cell.vdd - group.vth_v;
    if (!std::isfinite(shift) || shift >= headroom)
      throw std::runtime_error(cell.cell + ": group " + group.name + " shift " + millivolts(shift) +
                               " is not below Vdd - Vth = " + millivolts(cell.vdd) + " - " +
                               millivolts(group.vth_v) + " = " + millivolts(headroom));
    out.push_back(shift);
  }
  for (const auto& [name, seen] : used)
    if (!seen) throw std::runtime_error(cell.cell + " has no transistor " + name);
  return out;
}

std::vector<double> group_spreads(const CellResult& cell, const std::map<std::string, double>& device_shifts_v) {
  std::vector<double> means = group_shifts(cell, device_shifts_v);
  std::vector<double> out;
  for (std::size_t g = 0; g < cell.groups.size(); ++g) {
    const GroupInfo& group = cell.groups[g];
    double total = 0.0, sum = 0.0;
    for (double weight : group.weights) total += weight;
    for (std::size_t i = 0; i < group.devices.size(); ++i) {
      double deviation = device_shifts_v.at(group.devices[i]) - means[g];
      sum += group.weights[i] / total * deviation * deviation;
    }
    out.push_back(sum);
  }
  return out;
}

namespace {

// Bilinear weights of one point on one pair of axes, found once and used for every table.
struct Cursor {
  std::size_t i, j;
  double x, y;
};

Cursor locate(const std::vector<double>& slews, const std::vector<double>& loads, double slew, double load) {
  auto number = [](double value) {
    std::ostringstream out;
    out << value;
    return out.str();
  };
  if (slews.size() < 2 || loads.size() < 2) throw std::runtime_error("arc model axis with fewer than two points");
  if (!(slew >= slews.front() && slew <= slews.back()))
    throw std::runtime_error("slew " + number(slew) + " outside " + number(slews.front()) + " .. " + number(slews.back()));
  if (!(load >= loads.front() && load <= loads.back()))
    throw std::runtime_error("load " + number(load) + " outside " + number(loads.front()) + " .. " + number(loads.back()));
  std::size_t i = std::min<std::size_t>(std::upper_bound(slews.begin(), slews.end(), slew) - slews.begin(), slews.size() - 1) - 1;
  std::size_t j = std::min<std::size_t>(std::upper_bound(loads.begin(), loads.end(), load) - loads.begin(), loads.size() - 1) - 1;
  return {i, j, (slew - slews[i]) / (slews[i + 1] - slews[i]), (load - loads[j]) / (loads[j + 1] - loads[j])};
}

// The same on the sensitivity grid, a subset of the full axes given by indices, without copying the axes.
Cursor locate_subset(const std::vector<double>& slews, const std::vector<std::size_t>& slew_indices,
                     const std::vector<double>& loads, const std::vector<std::size_t>& load_indices, double slew,
                     double load) {
  auto find = [](const std::vector<double>& axis, const std::vector<std::size_t>& indices, double value) {
    std::size_t low = 0, high = indices.size() - 1;
    while (high - low > 1) {
      std::size_t middle = (low + high) / 2;
      if (axis[indices[middle]] <= value) low = middle;
      else high = middle;
    }
    return low;
  };
  // the sensitivity grid must span the axes, so the full grid's range check covers it
  if (slew_indices.size() < 2 || load_indices.size() < 2 || slew_indices.front() != 0 || load_indices.front() != 0 ||
      slew_indices.back() != slews.size() - 1 || load_indices.back() != loads.size() - 1)
    throw std::runtime_error("the sensitivity grid must hold the first and last point of each axis");
  std::size_t i = find(slews, slew_indices, slew), j = find(loads, load_indices, load);
  double s0 = slews[slew_indices[i]], s1 = slews[slew_indices[i + 1]];
  double l0 = loads[load_indices[j]], l1 = loads[load_indices[j + 1]];
  return {i, j, (slew - s0) / (s1 - s0), (load - l0) / (l1 - l0)};
}

inline double at(const Table& t, const Cursor& c) {
  return (1 - c.x) * (1 - c.y) * t[c.i][c.j] + c.x * (1 - c.y) * t[c.i + 1][c.j] + (1 - c.x) * c.y * t[c.i][c.j + 1] +
         c.x * c.y * t[c.i + 1][c.j + 1];
}

// A group's slope and curvature of one quantity at a located point: on the ramp-end knots of a switching group, read
// at the state's fresh margin there, else from its (S, C) tables
struct Located {
  Cursor full, sub;
  double slew, load;
};

const RampResponse* ramp_of(const StateTables& state, std::size_t group, int quantity) {
  for (const auto& response : state.ramp)
    if (response.group == group && response.quantity == quantity) return &response;
  return nullptr;
}

std::pair<double, double> coefficients(const CellResult& cell, const StateTables& state, const Sensitivity& response,
                                       std::size_t group, int quantity, const Located& point) {
  if (const RampResponse* ramp = ramp_of(state, group, quantity)) {
    int edge = quantity < 2 ? edge_rise : edge_fall;
    double margin = ramp_margin_v(at(state.ramp_end[edge], point.full), cell.vdd, point.slew, cell.ramp_per_slew);
    return ramp_coefficients(*ramp, point.full.i, point.full.x, point.load, margin);
  }
  return {at(response.linear[quantity], point.full),
          at(response.quadratic[quantity], response.full_curvature ? point.full : point.sub)};
}

void check_shape(const Table& table, std::size_t rows, std::size_t columns, const std::string& what) {
  if (table.size() != rows) throw std::runtime_error(what + ": table rows differ from the axis");
  for (const auto& row : table)
    if (row.size() != columns) throw std::runtime_error(what + ": table columns differ from the axis");
}

}  // namespace

void check_model(const CellResult& cell) {
  std::size_t rows = cell.slews_s.size(), columns = cell.loads_f.size();
  if (rows < 2 || columns < 2) throw std::runtime_error(cell.cell + ": axes with fewer than two points");
  if (!std::is_sorted(cell.slews_s.begin(), cell.slews_s.end()) ||
      !std::is_sorted(cell.loads_f.begin(), cell.loads_f.end()))
    throw std::runtime_error(cell.cell + ": axes are not increasing");
  for (const auto* indices : {&cell.sensitivity_slews, &cell.sensitivity_loads})
    if (indices->size() < 2 || !std::is_sorted(indices->begin(), indices->end()))
      throw std::runtime_error(cell.cell + ": sensitivity grid with fewer than two points or out of order");
  if (cell.sensitivity_slews.front() != 0 || cell.sensitivity_slews.back() != rows - 1 ||
      cell.sensitivity_loads.front() != 0 || cell.sensitivity_loads.back() != columns - 1)
    throw std::runtime_error(cell.cell + ": the sensitivity grid must hold the first and last point of each axis");
  std::size_t sub_rows = cell.sensitivity_slews.size(), sub_columns = cell.sensitivity_loads.size();
  pick(cell.slews_s, cell.sensitivity_slews);
  pick(cell.loads_f, cell.sensitivity_loads);
  std::set<std::string> labels, unate_pins;
  for (const auto& arc : cell.arcs) {
    std::string where = cell.cell + " " + arc_label(arc);
    if (arc.states.empty()) throw std::runtime_error(where + ": arc without a state");

    // one timing group a pin pair, or one a state of a non-unate arc with that state's when
    if (!labels.insert(arc_label(arc)).second) throw std::runtime_error(where + ": arc given twice");
    if (arc.when.empty()) unate_pins.insert(arc.related + "->" + arc.output);
    for (const auto& state : arc.states) {
      if (state.positive != (arc.sense == "positive_unate"))
        throw std::runtime_error(where + ": a state's sense differs from the arc's " + arc.sense);
      if (!arc.when.empty() && (arc.states.size() != 1 || when_of(state.side) != arc.when ||
                                sdf_cond_of(state.side) != arc.sdf_cond))
        throw std::runtime_error(where + ": the when or sdf_cond is not that of the arc's one state");
    }
    for (const auto& state : arc.states) {
      if (state.groups.size() != cell.groups.size()) throw std::runtime_error(where + ": responses do not match the groups");
      // a hand-made model may leave out the ramp-end tables, but not while it holds knots
      bool has_ramp_end = !state.ramp_end[edge_rise].empty() || !state.ramp_end[edge_fall].empty();
      if (has_ramp_end)
        for (const auto& table : state.ramp_end) check_shape(table, rows, columns, where + " ramp end");
      if (!has_ramp_end && !state.ramp.empty())
        throw std::runtime_error(where + ": ramp-end knots without the ramp-end tables");
      std::set<std::pair<std::size_t, int>> ramped;
      for (const auto& ramp : state.ramp) {
        check_ramp_response(ramp, cell.slews_s, cell.loads_f, cell.groups.size(), where);
        if (!ramped.insert({ramp.group, ramp.quantity}).second)
          throw std::runtime_error(where + ": ramp-end knots given twice for one group and quantity");
        if (state.groups[ramp.group].zero)
          throw std::runtime_error(where + ": ramp-end knots of a group without a response");
      }
      if (!state.ramp.empty() && !(cell.ramp_per_slew > 0.0))
        throw std::runtime_error(where + ": ramp-end knots without the ramp's duration over the slew");
      for (int q = 0; q < quantity_count; ++q) {
        check_shape(state.fresh[q], rows, columns, where);
        for (const auto& response : state.groups) {
          if (response.zero) continue;
          check_shape(response.linear[q], rows, columns, where);
          check_shape(response.quadratic[q], response.full_curvature ? rows : sub_rows,
                      response.full_curvature ? columns : sub_columns, where);
          if (!response.spread[0].empty()) check_shape(response.spread[q], sub_rows, sub_columns, where);
        }
        for (const auto& coupling : state.couplings) {
          if (coupling.first >= cell.groups.size() || coupling.second >= cell.groups.size())
            throw std::runtime_error(where + ": coupling names a group that does not exist");
          check_shape(coupling.product[q], sub_rows, sub_columns, where);
        }
      }
    }
  }
  for (const auto& arc : cell.arcs)
    if (!arc.when.empty() && unate_pins.count(arc.related + "->" + arc.output))
      throw std::runtime_error(cell.cell + " " + arc_label(arc) + ": a conditional arc beside an unconditional one");
}

namespace {

// Checks a query against the model and finds its place on the full and the sensitivity grid.
std::pair<Cursor, Cursor> locate_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                                     const std::vector<double>& group_shifts_v) {
  if (group_shifts_v.size() != cell.groups.size())
    throw std::runtime_error(cell.cell + ": " + std::to_string(group_shifts_v.size()) + " group shifts for " +
                             std::to_string(cell.groups.size()) + " groups");
  if (arc.states.empty()) throw std::runtime_error(cell.cell + " " + arc.related + ": arc without a state");
  return {locate(cell.slews_s, cell.loads_f, slew_s, load_f),
          locate_subset(cell.slews_s, cell.sensitivity_slews, cell.loads_f, cell.sensitivity_loads, slew_s, load_f)};
}

// Value of every quantity of one state at a located point. Spreads may be empty, for fingers at equal shifts.
ArcValues state_values(const CellResult& cell, const StateTables& state, const Located& point,
                       const std::vector<double>& shifts, const std::vector<double>& spreads) {
  ArcValues values;
  for (int q = 0; q < quantity_count; ++q) {
    double value = at(state.fresh[q], point.full);
    for (std::size_t g = 0; g < cell.groups.size(); ++g) {
      const Sensitivity& response = state.groups[g];
      double x = shifts[g];
      if (response.zero) continue;
      if (!spreads.empty() && spreads[g] != 0.0 && !response.spread[q].empty())
        value += at(response.spread[q], point.sub) * spreads[g];
      if (x == 0.0) continue;
      auto [linear, quadratic] = coefficients(cell, state, response, g, q, point);
      value += linear * x + quadratic * x * x;
    }
    for (const auto& coupling : state.couplings) {
      if (coupling.first >= shifts.size() || coupling.second >= shifts.size())
        throw std::runtime_error(cell.cell + ": coupling names a group that does not exist");
      value += at(coupling.product[q], point.sub) * shifts[coupling.first] * shifts[coupling.second];
    }
    values[q] = value;
  }
  return values;
}

}  // namespace

double fresh_margin_v(const CellResult& cell, const StateTables& state, int edge, double slew_s, double load_f) {
  if (edge != edge_rise && edge != edge_fall) throw std::runtime_error(cell.cell + ": no output edge " + std::to_string(edge));
  if (state.ramp_end[edge].empty()) throw std::runtime_error(cell.cell + ": a state without ramp-end tables");
  Cursor full = locate(cell.slews_s, cell.loads_f, slew_s, load_f);
  return ramp_margin_v(at(state.ramp_end[edge], full), cell.vdd, slew_s, cell.ramp_per_slew);
}

FingerSigmas finger_sigmas(const CellResult& cell, const std::map<std::string, double>& device_sigmas_v) {
  FingerSigmas fingers(cell.groups.size());
  std::size_t named = 0;
  for (std::size_t g = 0; g < cell.groups.size(); ++g) {
    const GroupInfo& group = cell.groups[g];
    double total = 0.0;
    for (double weight : group.weights) total += weight;
    for (std::size_t k = 0; k < group.devices.size(); ++k) {
      auto found = device_sigmas_v.find(group.devices[k]);
      if (found == device_sigmas_v.end())
        throw std::runtime_error(cell.cell + ": no threshold sigma given for transistor " + group.devices[k]);
      if (!(found->second >= 0.0) || !std::isfinite(found->second))
        throw std::runtime_error(cell.cell + ": threshold sigma of " + group.devices[k] + " is not a finite positive value");
      fingers[g].push_back({found->second, group.weights[k] / total});
      ++named;
    }
  }
  if (named != device_sigmas_v.size()) throw std::runtime_error(cell.cell + ": threshold sigma given for an unknown transistor");
  return fingers;
}

ArcSigmaValues evaluate_arc_sigma(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                                  const std::vector<double>& group_shifts_v, const FingerSigmas& fingers) {
  auto [full, sub] = locate_arc(cell, arc, slew_s, load_f, group_shifts_v);
  Located point{full, sub, slew_s, load_f};
  if (fingers.size() != cell.groups.size())
    throw std::runtime_error(cell.cell + ": finger sigmas of " + std::to_string(fingers.size()) + " groups for " +
                             std::to_string(cell.groups.size()) + " groups");

  // The slowest state of each quantity gives the value and carries the sigma. A state's values and slopes share
  // their table lookups, and the buffers are kept a thread, because the calculator calls this on every query.
  const std::size_t groups = cell.groups.size();
  const std::vector<double>& shifts = group_shifts_v;
  thread_local std::vector<double> slopes, slowest_slopes;
  slopes.assign(quantity_count * groups, 0.0);
  slowest_slopes.assign(quantity_count * groups, 0.0);
  ArcSigmaValues out{};
  for (std::size_t k = 0; k < arc.states.size(); ++k) {
    const StateTables& state = arc.states[k];
    if (state.groups.size() != groups)
      throw std::runtime_error(cell.cell + " " + arc.related + ": sensitivities do not match the groups");
    for (const auto& coupling : state.couplings)
      if (coupling.first >= groups || coupling.second >= groups)
        throw std::runtime_error(cell.cell + ": coupling names a group that does not exist");
    for (int q = 0; q < quantity_count; ++q) {
      double* slope = slopes.data() + q * groups;
      double value = at(state.fresh[q], full);
      for (std::size_t g = 0; g < groups; ++g) {
        const Sensitivity& response = state.groups[g];
        slope[g] = 0.0;
        if (response.zero) continue;
        double x = shifts[g];
        auto [linear, quadratic] = coefficients(cell, state, response, g, q, point);
        if (x == 0.0) {
          slope[g] = linear;
          continue;
        }
        value += linear * x + quadratic * x * x;
        slope[g] = linear + 2.0 * quadratic * x;
      }
      for (const auto& coupling : state.couplings) {
        double product = at(coupling.product[q], sub);
        value += product * shifts[coupling.first] * shifts[coupling.second];
        slope[coupling.first] += product * shifts[coupling.second];
        slope[coupling.second] += product * shifts[coupling.first];
      }
      if (k == 0 || value > out.values[q]) {
        out.values[q] = value;
        std::copy(slope, slope + groups, slowest_slopes.data() + q * groups);
      }
    }
  }

  // first-order variance over every finger
  for (int q = 0; q < quantity_count; ++q) {
    const double* slope = slowest_slopes.data() + q * groups;
    double variance = 0.0;
    for (std::size_t g = 0; g < groups; ++g)
      for (const auto& [device_sigma, share] : fingers[g]) {
        double finger = slope[g] * share;
        variance += finger * finger * device_sigma * device_sigma;
      }
    out.sigma[q] = std::sqrt(variance);
  }
  return out;
}

ArcValues sigma_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                    const std::vector<double>& group_shifts_v, const std::map<std::string, double>& device_sigmas_v) {
  return evaluate_arc_sigma(cell, arc, slew_s, load_f, group_shifts_v, finger_sigmas(cell, device_sigmas_v)).sigma;
}

ArcValues evaluate_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                       const std::vector<double>& group_shifts_v) {
  return evaluate_arc(cell, arc, slew_s, load_f, group_shifts_v, {});
}

ArcValues evaluate_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                       const std::vector<double>& group_shifts_v, const std::vector<double>& group_spreads_v2) {
  auto [full, sub] = locate_arc(cell, arc, slew_s, load_f, group_shifts_v);
  Located point{full, sub, slew_s, load_f};
  if (!group_spreads_v2.empty() && group_spreads_v2.size() != cell.groups.size())
    throw std::runtime_error(cell.cell + ": " + std::to_string(group_spreads_v2.size()) + " group spreads for " +
                             std::to_string(cell.groups.size()) + " groups");

  ArcValues worst{};
  bool first = true;
  for (const auto& state : arc.states) {
    if (state.groups.size() != cell.groups.size())
      throw std::runtime_error(cell.cell + " " + arc.related + ": sensitivities do not match the groups");
    ArcValues values = state_values(cell, state, point, group_shifts_v, group_spreads_v2);
    for (int q = 0; q < quantity_count; ++q)
      if (first || values[q] > worst[q]) worst[q] = values[q];
    first = false;
  }
  return worst;
}

void set_liberty_tables(CellResult& cell, const std::vector<double>& group_shifts_v,
                        const std::map<std::string, double>& device_sigmas_v) {
  std::size_t rows = cell.slews_s.size(), columns = cell.loads_f.size();
  for (auto& arc : cell.arcs) {
    std::array<Table, quantity_count> tables, sigmas;
    for (auto& table : tables) table.assign(rows, std::vector<double>(columns));
    for (auto& table : sigmas) table.assign(rows, std::vector<double>(columns));
    for (std::size_t i = 0; i < rows; ++i)
      for (std::size_t j = 0; j < columns; ++j) {
        ArcValues values = evaluate_arc(cell, arc, cell.slews_s[i], cell.loads_f[j], group_shifts_v);
        for (int q = 0; q < quantity_count; ++q) tables[q][i][j] = values[q];
        if (device_sigmas_v.empty()) continue;
        ArcValues sigma = sigma_arc(cell, arc, cell.slews_s[i], cell.loads_f[j], group_shifts_v, device_sigmas_v);
        for (int q = 0; q < quantity_count; ++q) sigmas[q][i][j] = sigma[q];
      }
    arc.rise = {tables[delay_rise], tables[transition_rise]};
    arc.fall = {tables[delay_fall], tables[transition_fall]};
    if (device_sigmas_v.empty()) {
      arc.rise_sigma = {};
      arc.fall_sigma = {};
    } else {
      arc.rise_sigma = {sigmas[delay_rise], sigmas[transition_rise]};
      arc.fall_sigma = {sigmas[delay_fall], sigmas[transition_fall]};
    }
  }
}

}  // namespace jiwear
