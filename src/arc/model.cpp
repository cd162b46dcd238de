// Arc model: transistor groups and the shift response
#include <algorithm>
#include <cmath>
#include <map>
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

std::vector<GroupInfo> transistor_groups(const Subcircuit& cell, const std::string& device_fits) {
  // flavour fits by model, width and length
  nlohmann::json fits = nlohmann::json::parse(spice::read_text(device_fits));
  std::map<std::tuple<std::string, long, long>, double> vth;
  try {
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

ArcValues evaluate_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                       const std::vector<double>& group_shifts_v) {
  if (group_shifts_v.size() != cell.groups.size())
    throw std::runtime_error(cell.cell + ": " + std::to_string(group_shifts_v.size()) + " group shifts for " +
                             std::to_string(cell.groups.size()) + " groups");
  if (arc.states.empty()) throw std::runtime_error(cell.cell + " " + arc.related + ": arc without a state");
  std::vector<double> sub_slews = pick(cell.slews_s, cell.sensitivity_slews);
  std::vector<double> sub_loads = pick(cell.loads_f, cell.sensitivity_loads);

  ArcValues worst{};
  bool first = true;
  for (const auto& state : arc.states) {
    if (state.groups.size() != cell.groups.size())
      throw std::runtime_error(cell.cell + " " + arc.related + ": sensitivities do not match the groups");
    ArcValues values;
    for (int q = 0; q < quantity_count; ++q) {
      double value = interpolate(cell.slews_s, cell.loads_f, state.fresh[q], slew_s, load_f);
      for (std::size_t g = 0; g < cell.groups.size(); ++g) {
        const Sensitivity& response = state.groups[g];
        double x = group_shifts_v[g];
        if (response.zero || x == 0.0) continue;
        double a = interpolate(sub_slews, sub_loads, response.linear[q], slew_s, load_f);
        double b = interpolate(sub_slews, sub_loads, response.quadratic[q], slew_s, load_f);
        value += a * x + b * x * x;
      }
      values[q] = value;
    }
    for (int q = 0; q < quantity_count; ++q)
      if (first || values[q] > worst[q]) worst[q] = values[q];
    first = false;
  }
  return worst;
}

void set_liberty_tables(CellResult& cell, const std::vector<double>& group_shifts_v) {
  std::size_t rows = cell.slews_s.size(), columns = cell.loads_f.size();
  for (auto& arc : cell.arcs) {
    std::array<Table, quantity_count> tables;
    for (auto& table : tables) table.assign(rows, std::vector<double>(columns));
    for (std::size_t i = 0; i < rows; ++i)
      for (std::size_t j = 0; j < columns; ++j) {
        ArcValues values = evaluate_arc(cell, arc, cell.slews_s[i], cell.loads_f[j], group_shifts_v);
        for (int q = 0; q < quantity_count; ++q) tables[q][i][j] = values[q];
      }
    arc.rise = {tables[delay_rise], tables[transition_rise]};
    arc.fall = {tables[delay_fall], tables[transition_fall]};
  }
}

}  // namespace jiwear
