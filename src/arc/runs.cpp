// Shared runs of the characterisation phases: deck, measurement, plan and screens
#include "runs.hpp"

#include <algorithm>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "jiwear/netlist.hpp"
#include "jiwear/stress.hpp"

namespace fs = std::filesystem;

namespace jiwear::detail {

std::string number(double value) {
  std::ostringstream out;
  out << std::setprecision(10) << value;
  return out.str();
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::vector<double> log_spaced(double low, double high, int count) {
  std::vector<double> out;
  for (int i = 0; i < count; ++i) out.push_back(low * std::pow(high / low, double(i) / (count - 1)));
  return out;
}

namespace {

int level_of(const NetLevels& levels, const std::string& net) {
  auto found = levels.find(net);
  if (found == levels.end()) throw std::runtime_error("logic evaluation has no net " + net);
  return found->second;
}

constexpr double edge_start_s = 50e-12;

bool input_rising_of(const ArcSetup& arc, bool output_rising) { return output_rising == arc.positive; }

}  // namespace

std::vector<ArcSetup> sensitised_arcs(const Subcircuit& subcircuit, const Supplies& supplies, const CellConfig& cell) {
  std::vector<ArcSetup> arcs;
  for (const auto& output : cell.outputs) {
    for (const auto& related : cell.inputs) {
      std::vector<std::string> side;
      for (const auto& pin : cell.inputs)
        if (pin != related) side.push_back(pin);
      for (unsigned vector = 0; vector < (1u << side.size()); ++vector) {
        std::map<std::string, bool> levels;
        for (std::size_t i = 0; i < side.size(); ++i) levels[side[i]] = (vector >> i) & 1u;
        auto low = levels, high = levels;
        low[related] = false;
        high[related] = true;
        int out_low = level_of(evaluate_cell(subcircuit, supplies, low), output);
        int out_high = level_of(evaluate_cell(subcircuit, supplies, high), output);
        if (out_low < 0 || out_high < 0)
          throw std::runtime_error(cell.name + ": output " + output + " floats or fights in some input state, so it is " +
                                   "a three-state output, a kind of arc that is not built yet");
        if (out_low == out_high) continue;
        arcs.push_back({related, output, levels, out_high == 1});
      }
    }
  }
  return arcs;
}

std::string deck_for(const CellContext& context, const std::vector<ArcSetup>& arcs, const std::vector<Run>& runs,
                     const TimeStep& step) {
  const Kit& kit = context.kit;
  double vdd = context.corner.vdd;

  std::ostringstream supplies;
  for (const auto& net : kit.supplies.power) supplies << "V" << net << " " << net << " 0 " << number(vdd) << "\n";
  for (const auto& net : kit.supplies.ground) supplies << "V" << net << " " << net << " 0 0\n";

  std::ostringstream inputs, loads, ports;
  for (const auto& pin : context.cell.inputs) inputs << "V" << pin << " " << pin << " 0 PWL(0 0 1 0)\n";
  for (const auto& pin : context.cell.outputs) loads << "C" << pin << " " << pin << " 0 1f\n";
  for (const auto& port : context.subcircuit.ports) ports << port << " ";

  // Every run sets every input, load and gate source, because alter without reset keeps the last run's values.
  std::ostringstream block;
  for (std::size_t r = 0; r < runs.size(); ++r) {
    const Run& run = runs[r];
    const ArcSetup& arc = arcs[run.arc];
    double ramp = run.point.slew * context.ramp_per_slew;
    bool rising = input_rising_of(arc, run.output_rising);
    for (const auto& pin : context.cell.inputs) {
      std::string name = "@v" + lower(pin) + "[pwl]";
      if (pin == arc.related) {
        double from = rising ? 0.0 : vdd, to = rising ? vdd : 0.0;
        block << "alter " << name << " = [ 0 " << number(from) << " " << number(edge_start_s) << " " << number(from)
              << " " << number(edge_start_s + ramp) << " " << number(to) << " ]\n";
      } else {
        double level = arc.side.at(pin) ? vdd : 0.0;
        block << "alter " << name << " = [ 0 " << number(level) << " 1 " << number(level) << " ]\n";
      }
    }
    for (const auto& pin : context.cell.outputs)
      block << "alter @c" << lower(pin) << "[capacitance] = " << number(pin == arc.output ? run.point.load : 1e-15)
            << "\n";
    const auto& shifts = context.shift_sets.at(run.point.shifts);
    for (const auto& device : context.subcircuit.transistors) {
      auto found = shifts.find(device.name);
      block << "alter @v.xdut.vsh_" << lower(device.name)
            << "[dc] = " << number(found == shifts.end() ? 0.0 : found->second) << "\n";
    }
    for (const auto& [device, shift] : shifts) {
      bool known = false;
      for (const auto& transistor : context.subcircuit.transistors) known = known || transistor.name == device;
      if (!known) throw std::runtime_error(context.cell.name + " has no transistor " + device + " to shift");
    }

    // end the run once the input edge is over and the output is within 0.5% of its rail, or at the settle window
    double rail_band = 0.005 * vdd;
    double rail = run.output_rising ? vdd : 0.0;
    std::string output_node = "v(" + lower(arc.output) + ")";
    if (!run.point.full_window)
      block << "stop when v(" << lower(arc.related) << ") " << (rising ? "ge " + number(vdd) : "le 0") << " when "
            << output_node << " gt " << number(rail - rail_band) << " when " << output_node << " lt "
            << number(rail + rail_band) << "\n";
    block << "tran 1p " << number(run.stop) << " 0 " << number(step.max_step_s) << "\n";
    block << "write run" << r << ".raw v(" << arc.related << ") v(" << arc.output << ") i(v" << arc.related << ")\n";

    // drop the run's breakpoint and its plot: ngspice keeps every plot, and a deck of a thousand runs slows down
    block << "delete all\n";
    block << "destroy all\n";
  }

  std::ostringstream options;
  options << "trtol=" << number(step.trtol) << " reltol=" << number(step.reltol) << " method=" << step.method;
  return spice::fill_template(context.deck_template,
                              {{"cell", context.cell.name},
                               {"corner", context.corner.name},
                               {"models", context.models},
                               {"section", kit.process(context.corner).section},
                               {"netlist", fs::absolute(context.netlist).string()},
                               {"temp", number(context.corner.temp)},
                               {"options", options.str()},
                               {"supplies", supplies.str()},
                               {"inputs", inputs.str()},
                               {"loads", loads.str()},
                               {"ports", ports.str()},
                               {"runs", block.str()}});
}

long iterations_of(const std::string& log_path) {
  std::istringstream lines(spice::read_text(log_path));
  std::string line;
  long found = -1;
  const std::string key = "Transient iterations = ";
  while (std::getline(lines, line)) {
    std::size_t at = line.find(key);
    if (at == std::string::npos) continue;
    std::istringstream field(line.substr(at + key.size()));
    if (!(field >> found)) throw std::runtime_error(log_path + ": garbled line '" + line + "'");
  }
  if (found < 0) throw std::runtime_error(log_path + " has no transient iteration count");
  return found;
}

void simulate(CellContext& context, const std::vector<ArcSetup>& arcs, const std::vector<std::vector<Point>>& points,
              const SettleRule& settle_of, const std::string& stage, Results& results, const TimeStep& step) {
  // each edge of a point once, as first asked for
  std::vector<Run> runs;
  std::set<std::tuple<std::size_t, Point, unsigned>> queued;
  for (std::size_t a = 0; a < arcs.size(); ++a)
    for (const auto& point : points[a]) {
      auto known = results.find({a, point});
      for (unsigned edge : {rise_edge, fall_edge}) {
        if (!(point.edges & edge)) continue;
        if (known != results.end() && known->second.has(edge)) continue;
        if (!queued.insert({a, point, edge}).second) continue;
        double ramp = point.slew * context.ramp_per_slew;
        runs.push_back({a, point, edge == rise_edge, edge_start_s + ramp + settle_of(point.load)});
      }
    }
  if (runs.empty()) return;

  // One deck a worker, at least 16 runs a deck, so that a model load serves many runs. Runs are dealt out in turn,
  // so that every deck gets its share of the long runs at large loads.
  std::size_t workers = std::max(1, context.options.workers);
  std::size_t decks = std::max<std::size_t>(1, std::min(workers, runs.size() / 16));
  std::vector<std::vector<Run>> slices(decks);
  for (std::size_t r = 0; r < runs.size(); ++r) slices[r % decks].push_back(runs[r]);
  std::vector<spice::Job> jobs;
  std::string base = (fs::path(context.options.work_folder) / context.corner.name / context.cell.name / stage).string();
  for (std::size_t d = 0; d < decks; ++d) {
    spice::Job job;
    job.folder = base + "/run" + std::to_string(jobs.size());
    job.environment = context.kit.environment;
    job.deck = deck_for(context, arcs, slices[d], step);
    for (std::size_t r = 0; r < slices[d].size(); ++r) job.outputs.push_back("run" + std::to_string(r) + ".raw");
    jobs.push_back(job);
  }
  std::cout << "  " << context.cell.name << " " << context.corner.name << " " << stage << ": " << runs.size()
            << " transients in " << jobs.size() << " decks" << std::endl;
  spice::run_jobs(jobs, context.options.workers, context.kit.spiceinit);

  // measure each edge
  double vdd = context.corner.vdd;
  for (std::size_t s = 0; s < slices.size(); ++s) {
    const std::string& folder = jobs[s].folder;
    context.iterations += iterations_of(folder + "/deck.log");
    for (std::size_t r = 0; r < slices[s].size(); ++r) {
      const Run& run = slices[s][r];
      const ArcSetup& arc = arcs[run.arc];
      std::string file = folder + "/run" + std::to_string(r) + ".raw";
      try {
        spice::Waveform wave = spice::read_raw(file);
        for (auto& name : wave.names) name = lower(name);
        std::string in = lower("v(" + arc.related + ")"), out = lower("v(" + arc.output + ")");
        bool rising = input_rising_of(arc, run.output_rising);
        double stop = std::min(run.stop, wave.time.back());
        spice::EdgeMeasure edge = spice::measure_edge(wave, in, out, vdd, rising, run.output_rising,
                                                      context.thresholds, edge_start_s, stop);
        double charge = spice::integral(wave.time, wave.column(lower("i(v" + arc.related + ")")), edge_start_s, stop);

        Measured& m = results[{run.arc, run.point}];
        double ramp_end = edge.last_crossing_s - (edge_start_s + run.point.slew * context.ramp_per_slew);
        if (run.output_rising) {
          m.delay_rise = edge.delay_s;
          m.transition_rise = edge.transition_s;
          m.ramp_end_rise = ramp_end;
        } else {
          m.delay_fall = edge.delay_s;
          m.transition_fall = edge.transition_s;
          m.ramp_end_fall = ramp_end;
        }
        if (rising) m.charge_rise = -charge;
        else m.charge_fall = charge;

        // keep the deck and log, drop the measured waveform
        fs::remove(file);
      } catch (const std::exception& error) {
        throw std::runtime_error(std::string(error.what()) + " (" + file + ", deck " + folder + "/deck.sp, log " +
                                 folder + "/deck.log)");
      }
    }
  }
}

SettleRule settle_rule(const std::vector<double>& loads, const std::vector<double>& transitions) {
  settle_window(loads, transitions, loads.empty() ? 0.0 : loads.front());
  return [loads, transitions](double load) { return settle_window(loads, transitions, load); };
}

Table table_of(const Grid& grid, const std::map<std::pair<std::size_t, Point>, Measured>& results,
               const std::vector<std::size_t>& arc_states, double Measured::*field, bool take_max, std::size_t set) {
  Table table(grid.slews.size(), std::vector<double>(grid.loads.size()));
  for (std::size_t i = 0; i < grid.slews.size(); ++i) {
    for (std::size_t j = 0; j < grid.loads.size(); ++j) {
      bool first = true;
      for (std::size_t a : arc_states) {
        double value = results.at({a, Point{grid.slews[i], grid.loads[j], set}}).*field;
        if (first || (take_max && value > table[i][j])) table[i][j] = value;
        first = false;
      }
    }
  }
  return table;
}

std::size_t interval_of(const std::vector<double>& axis, double value) {
  for (std::size_t i = 1; i < axis.size(); ++i)
    if (value <= axis[i]) return i - 1;
  return axis.size() - 2;
}

Prepared prepare(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const std::string& netlist,
                 const std::string& logic_netlist, const CharacteriseOptions& options) {
  if (corner.aged()) throw std::runtime_error("corner " + corner.name + " is aged; the arc model is built at fresh corners");
  Prepared prepared;
  prepared.header = read_liberty_header(kit.process(corner).header);
  prepared.thresholds = thresholds_of(prepared.header);
  const LibertyHeader& header = prepared.header;
  if (header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall ||
      header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall)
    throw std::runtime_error("kit header has unequal rise and fall slew thresholds, which the ramp cannot serve");
  prepared.subcircuit = read_subcircuit(netlist, cell.name, kit.flavours, kit.length_unit);
  prepared.logic = read_subcircuit(logic_netlist, cell.name, kit.flavours, kit.length_unit);
  if (prepared.logic.ports != prepared.subcircuit.ports)
    throw std::runtime_error(cell.name + ": shifted and unshifted netlists differ in ports");
  prepared.arcs = sensitised_arcs(prepared.logic, kit.supplies, cell);
  if (prepared.arcs.empty()) throw std::runtime_error(cell.name + ": no input switches an output");
  prepared.deck_template = spice::read_text((fs::path(kit.root) / options.deck_template).string());
  prepared.ramp_per_slew = header.slew_derate_from_library /
                           (prepared.thresholds.slew_upper_rise - prepared.thresholds.slew_lower_rise);
  prepared.models = options.models.empty() ? section_library(kit, corner, options.work_folder) : options.models;
  return prepared;
}

CellContext context_of(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const Prepared& prepared,
                       const std::string& netlist, const CharacteriseOptions& options) {
  return CellContext{kit,     corner,   cell, prepared.subcircuit, netlist, {{}}, prepared.thresholds,
                     options, prepared.deck_template, prepared.ramp_per_slew, prepared.models};
}

std::string label_of(const ArcSetup& arc) {
  std::string text = arc.related + "->" + arc.output;
  for (const auto& [pin, level] : arc.side) text += " " + pin + "=" + (level ? "1" : "0");
  return text;
}

std::vector<std::string> labels_of(const std::vector<ArcSetup>& arcs) {
  std::vector<std::string> labels;
  for (const auto& arc : arcs) labels.push_back(label_of(arc));
  return labels;
}

nlohmann::json runs_json(const Results& results, bool shifted_only) {
  auto value = [](double v) { return std::isnan(v) ? nlohmann::json(nullptr) : nlohmann::json(v); };
  nlohmann::json rows = nlohmann::json::array();
  for (const auto& [key, m] : results) {
    if (shifted_only && key.second.shifts == 0) continue;
    rows.push_back({key.first, key.second.slew, key.second.load, key.second.shifts, value(m.delay_rise),
                    value(m.transition_rise), value(m.delay_fall), value(m.transition_fall), value(m.charge_rise),
                    value(m.charge_fall), value(m.ramp_end_rise), value(m.ramp_end_fall)});
  }
  return rows;
}

void add_runs(const nlohmann::json& rows, std::size_t arc_count, std::size_t set_count, const std::string& source,
              Results& results) {
  auto value = [](const nlohmann::json& v) { return v.is_null() ? not_measured : v.get<double>(); };
  try {
    for (const auto& row : rows) {
      if (!row.is_array() || row.size() != 12) throw std::runtime_error("a run row is not twelve values: " + row.dump());
      std::size_t arc = row[0].get<std::size_t>();
      std::size_t set = row[3].get<std::size_t>();
      if (arc >= arc_count || set >= set_count)
        throw std::runtime_error("a run row names arc " + std::to_string(arc) + " or shift set " + std::to_string(set) +
                                 " past the cell's " + std::to_string(arc_count) + " arcs and " +
                                 std::to_string(set_count) + " sets");
      Point point{row[1].get<double>(), row[2].get<double>(), set};
      Measured m{value(row[4]), value(row[5]),  value(row[6]), value(row[7]),
                 value(row[8]), value(row[9]), value(row[10]), value(row[11])};
      if (!results.emplace(std::make_pair(arc, point), m).second)
        throw std::runtime_error("a run row repeats arc " + std::to_string(arc) + " at " + row.dump());
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(source + ": run rows do not parse: " + error.what());
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(source + ": " + error.what());
  }
}

std::vector<std::size_t> group_stages(const std::vector<GroupInfo>& groups, const Subcircuit& logic,
                                      const Supplies& supplies) {
  std::set<std::string> rails(supplies.power.begin(), supplies.power.end());
  rails.insert(supplies.ground.begin(), supplies.ground.end());

  // nets joined over source and drain, by union of their representatives
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& net) {
    auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return parent[net] = root(found->second);
  };
  for (const auto& device : logic.transistors) {
    if (rails.count(device.source) || rails.count(device.drain)) continue;
    std::string a = root(device.source), b = root(device.drain);
    if (a != b) parent[a] = b;
  }

  // a group's stage is the net that its first finger drives
  std::map<std::string, std::size_t> stage_of_net;
  std::vector<std::size_t> stages;
  for (std::size_t g = 0; g < groups.size(); ++g) {
    const Transistor* finger = nullptr;
    for (const auto& device : logic.transistors)
      if (device.name == groups[g].devices.front()) finger = &device;
    if (!finger) throw std::runtime_error("group " + groups[g].name + " names no transistor of the netlist");
    std::string net = rails.count(finger->drain) ? finger->source : finger->drain;
    auto inserted = stage_of_net.insert({root(net), g});
    stages.push_back(inserted.first->second);
  }
  return stages;
}

SweepPlan plan_of(const std::vector<double>& slews, const std::vector<double>& loads,
                  const std::vector<GroupInfo>& groups, const Subcircuit& logic, const Supplies& supplies) {
  SweepPlan plan;
  plan.grid = {slews, loads};
  auto every_other = [](std::size_t count) {
    std::vector<std::size_t> out;
    for (std::size_t i = 0; i < count; i += 2) out.push_back(i);
    if (out.back() != count - 1) out.push_back(count - 1);
    return out;
  };
  plan.sub_slews = every_other(slews.size());
  plan.sub_loads = every_other(loads.size());
  std::size_t last_slew = slews.size() - 1, last_load = loads.size() - 1;
  plan.screen = {{last_slew / 2, last_load / 2}, {0, 0}, {0, last_load}, {last_slew, 0}, {last_slew, last_load}};

  plan.shift_sets.push_back({});
  for (const auto& group : groups)
    for (double shift : shift_steps) {
      std::map<std::string, double> set;
      for (const auto& device : group.devices) set[device] = shift;
      plan.shift_sets.push_back(set);
    }
  for (std::size_t g = 0; g < groups.size(); ++g)
    for (std::size_t h = g + 1; h < groups.size(); ++h)
      if (groups[g].gate == groups[h].gate && groups[g].type != groups[h].type) plan.pairs.push_back({g, h});
  plan.first_pair_set = plan.shift_sets.size();
  for (const auto& [g, h] : plan.pairs)
    for (double shift : shift_steps) {
      std::map<std::string, double> set;
      for (const auto& device : groups[g].devices) set[device] = shift;
      for (const auto& device : groups[h].devices) set[device] = shift;
      plan.shift_sets.push_back(set);
    }
  for (std::size_t g = 0; g < groups.size(); ++g) {
    if (groups[g].devices.size() < 2) continue;
    plan.spread_sets[g] = plan.shift_sets.size();
    plan.shift_sets.push_back({{groups[g].devices.front(), shift_steps[1]}});
  }
  plan.gate_pairs = plan.pairs.size();
  plan.first_centre_set = plan.shift_sets.size();
  for (double shift : centre_shifts_v) {
    std::map<std::string, double> set;
    for (const auto& group : groups)
      for (const auto& device : group.devices) set[device] = shift;
    plan.shift_sets.push_back(set);
    plan.centre_names.push_back("every transistor at " + number(shift * 1e3) + " mV");
  }
  plan.shift_sets.push_back(unequal_centre_shifts(groups));
  plan.centre_names.push_back("the unequal vector");

  // Every other pair of groups in one stage, whose shifts meet in the same current path: an nMOS and a pMOS on one
  // gate net miss what a series partner adds (mux2i_1 S to Y when !A0&A1 at 1415 ps and 0.98 fF, fall_transition
  // -2.85 ps in ngspice against -0.93 ps from the form fitted at that point with gate-net pairs alone, and -2.45 ps
  // with a coupling for every pair, X1 with X8 the largest at -1.47 ps).
  std::vector<std::size_t> stages = group_stages(groups, logic, supplies);
  plan.first_cross_set = plan.shift_sets.size();
  for (std::size_t g = 0; g < groups.size(); ++g)
    for (std::size_t h = g + 1; h < groups.size(); ++h) {
      if (stages[g] != stages[h] || (groups[g].gate == groups[h].gate && groups[g].type != groups[h].type)) continue;
      plan.pairs.push_back({g, h});
      for (double shift : shift_steps) {
        std::map<std::string, double> set;
        for (const auto& device : groups[g].devices) set[device] = shift;
        for (const auto& device : groups[h].devices) set[device] = shift;
        plan.shift_sets.push_back(set);
      }
    }
  std::size_t sub_last_slew = plan.sub_slews.size() - 1, sub_last_load = plan.sub_loads.size() - 1;
  for (auto [i, j] : std::vector<std::pair<std::size_t, std::size_t>>{{sub_last_slew / 2, sub_last_load / 2},
                                                                      {0, 0},
                                                                      {0, sub_last_load},
                                                                      {sub_last_slew, 0},
                                                                      {sub_last_slew, sub_last_load}})
    plan.spread_screen.push_back({plan.sub_slews[i], plan.sub_loads[j]});
  return plan;
}

std::map<std::string, double> unequal_centre_shifts(const std::vector<GroupInfo>& groups) {
  std::map<std::string, double> set;
  std::size_t k = 0;
  for (const auto& group : groups)
    for (const auto& device : group.devices) {
      double golden = 0.6180339887498949 * static_cast<double>(k++);
      set[device] = 0.010 + 0.070 * (golden - std::floor(golden));
    }
  return set;
}

std::vector<std::pair<double, double>> cell_centres(const Grid& grid) {
  std::vector<std::pair<double, double>> centres;
  for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i)
    for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j)
      centres.push_back({0.5 * (grid.slews[i] + grid.slews[i + 1]), 0.5 * (grid.loads[j] + grid.loads[j + 1])});
  return centres;
}

EdgeMask switching_mask(const std::vector<ArcSetup>& arcs, const std::vector<bool>& chosen,
                        const std::vector<GroupInfo>& groups, const Subcircuit& logic, const Supplies& supplies,
                        const EdgeMask& active) {
  EdgeMask mask(arcs.size(), std::vector<unsigned>(groups.size(), 0u));
  for (std::size_t a = 0; a < arcs.size(); ++a) {
    if (!chosen[a]) continue;
    for (unsigned edge : {rise_edge, fall_edge}) {
      bool output_rising = edge == rise_edge;
      bool input_rising = output_rising == arcs[a].positive;
      for (std::size_t g : switching_groups(logic, supplies, groups, arcs[a].related, arcs[a].output, output_rising,
                                            input_rising))
        if (active[a][g] & edge) mask[a][g] |= edge;
    }
  }
  return mask;
}

EdgeMask with_switching(EdgeMask mask, const EdgeMask& switching) {
  for (std::size_t a = 0; a < mask.size() && a < switching.size(); ++a)
    for (std::size_t g = 0; g < mask[a].size() && g < switching[a].size(); ++g) mask[a][g] |= switching[a][g];
  return mask;
}

std::vector<std::vector<double>> grid_margins(const Results& results, const Grid& grid, std::size_t arc,
                                              unsigned edge, double vdd, double ramp_per_slew) {
  std::vector<std::vector<double>> margins(grid.slews.size(), std::vector<double>(grid.loads.size()));
  for (std::size_t i = 0; i < grid.slews.size(); ++i)
    for (std::size_t j = 0; j < grid.loads.size(); ++j) {
      const Measured& m = results.at({arc, Point{grid.slews[i], grid.loads[j], 0}});
      double seconds = edge == rise_edge ? m.ramp_end_rise : m.ramp_end_fall;
      margins[i][j] = ramp_margin_v(seconds, vdd, grid.slews[i], ramp_per_slew);
    }
  return margins;
}

std::pair<double, double> spread_run_shifts(const GroupInfo& group) {
  double total = 0.0;
  for (double weight : group.weights) total += weight;
  double share = group.weights.front() / total;
  double x = shift_steps[1];
  return {share * x, share * (1.0 - share) * x * x};
}

double change(const Results& results, std::size_t arc, double slew, double load, std::size_t set, int q) {
  return results.at({arc, Point{slew, load, set}}).*measured_fields[q] -
         results.at({arc, Point{slew, load, 0}}).*measured_fields[q];
}

double spread_excess(const Results& results, std::size_t arc, double slew, double load, const SweepPlan& plan,
                     const GroupInfo& group, std::size_t g, int q) {
  auto [linear, quadratic] = quadratic_through(change(results, arc, slew, load, plan.set_of(g, 0), q),
                                               change(results, arc, slew, load, plan.set_of(g, 1), q), shift_steps[0]);
  double mean = spread_run_shifts(group).first;
  return change(results, arc, slew, load, plan.spread_sets.at(g), q) - linear * mean - quadratic * mean * mean;
}

namespace {

// Edges on which a shift set moves an arc by the resolution at some screen point, beyond what the base sets explain
bool moves(const SweepPlan& plan, const Results& results, double resolution_s, std::size_t arc, std::size_t set,
           unsigned edge, const std::vector<std::size_t>& base_sets) {
  for (const auto& [i, j] : plan.screen)
    for (int q = 0; q < quantity_count; ++q) {
      if (edge_of_quantity[q] != edge) continue;
      double slew = plan.grid.slews[i], load = plan.grid.loads[j];
      double excess = change(results, arc, slew, load, set, q);
      for (std::size_t base : base_sets) excess -= change(results, arc, slew, load, base, q);
      if (std::fabs(excess) >= resolution_s) return true;
    }
  return false;
}

}  // namespace

EdgeMask active_groups(const SweepPlan& plan, const Results& results, const std::vector<bool>& chosen,
                       std::size_t group_count, const CharacteriseOptions& options) {
  EdgeMask active(chosen.size(), std::vector<unsigned>(group_count, 0u));
  for (std::size_t a = 0; a < chosen.size(); ++a)
    if (chosen[a])
      for (std::size_t g = 0; g < group_count; ++g)
        for (unsigned edge : {rise_edge, fall_edge})
          if (moves(plan, results, options.resolution_s, a, plan.set_of(g, 1), edge, {})) active[a][g] |= edge;
  return active;
}

EdgeMask coupled_pairs(const SweepPlan& plan, const Results& results, const std::vector<bool>& chosen,
                       const EdgeMask& active, const CharacteriseOptions& options) {
  EdgeMask coupled(chosen.size(), std::vector<unsigned>(plan.pairs.size(), 0u));
  for (std::size_t a = 0; a < chosen.size(); ++a) {
    if (!chosen[a]) continue;
    for (std::size_t p = 0; p < plan.pairs.size(); ++p) {
      auto [g, h] = plan.pairs[p];
      double threshold = p < plan.gate_pairs ? options.resolution_s : options.cross_coupling_s;
      for (unsigned edge : {rise_edge, fall_edge})
        if ((active[a][g] & active[a][h] & edge) &&
            moves(plan, results, threshold, a, plan.pair_set_of(p, 1), edge, {plan.set_of(g, 1), plan.set_of(h, 1)}))
          coupled[a][p] |= edge;
    }
  }
  return coupled;
}

EdgeMask slope_groups(const SweepPlan& plan, const Results& results, const std::vector<ArcSetup>& arcs,
                      const std::vector<bool>& chosen, const std::vector<GroupInfo>& groups, const EdgeMask& active,
                      const CharacteriseOptions& options) {
  EdgeMask full_slope(arcs.size(), std::vector<unsigned>(groups.size(), 0u));
  for (std::size_t a = 0; a < arcs.size(); ++a) {
    if (!chosen[a]) continue;
    for (std::size_t g = 0; g < groups.size(); ++g) {
      if (groups[g].gate != arcs[a].related) continue;
      for (int q = 0; q < quantity_count; ++q) {
        if (!(active[a][g] & edge_of_quantity[q])) continue;
        for (std::size_t i : plan.sub_slews)
          for (std::size_t j : plan.sub_loads)
            if (std::fabs(change(results, a, plan.grid.slews[i], plan.grid.loads[j], plan.set_of(g, 1), q)) >=
                options.slope_points_s)
              full_slope[a][g] |= edge_of_quantity[q];
      }
    }
  }
  return full_slope;
}

EdgeMask spread_groups(const SweepPlan& plan, const Results& results, const std::vector<bool>& chosen,
                       const std::vector<GroupInfo>& groups, const EdgeMask& active, const CharacteriseOptions& options) {
  EdgeMask spread(chosen.size(), std::vector<unsigned>(groups.size(), 0u));
  for (std::size_t a = 0; a < chosen.size(); ++a) {
    if (!chosen[a]) continue;
    for (const auto& [g, set] : plan.spread_sets)
      for (int q = 0; q < quantity_count; ++q) {
        if (!(active[a][g] & edge_of_quantity[q])) continue;
        for (const auto& [i, j] : plan.spread_screen)
          if (std::fabs(spread_excess(results, a, plan.grid.slews[i], plan.grid.loads[j], plan, groups[g], g, q)) >=
              options.resolution_s)
            spread[a][g] |= edge_of_quantity[q];
      }
  }
  return spread;
}

std::vector<bool> arcs_of_pins(const std::vector<ArcSetup>& arcs, const CellConfig& cell,
                               const std::vector<std::string>& pins) {
  for (const auto& pin : pins)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw std::runtime_error(cell.name + " has no input " + pin);
  std::vector<bool> chosen;
  for (const auto& arc : arcs) chosen.push_back(std::find(pins.begin(), pins.end(), arc.related) != pins.end());
  return chosen;
}

void check_setup(const CellSetup& setup, const CellConfig& cell, const CornerConfig& corner,
                 const std::vector<ArcSetup>& arcs) {
  if (setup.cell != cell.name || setup.corner != corner.name)
    throw std::runtime_error("the setup of " + setup.cell + " at " + setup.corner + " does not serve " + cell.name +
                             " at " + corner.name);
  if (setup.arcs != labels_of(arcs))
    throw std::runtime_error("the setup of " + cell.name + " was made for other arcs than the netlist gives now");
}

}  // namespace jiwear::detail
