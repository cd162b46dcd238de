// Direct characterisation of cell arcs
#include "jiwear/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iomanip>
#include <iostream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "jiwear/netlist.hpp"
#include "jiwear/stress.hpp"

namespace fs = std::filesystem;

namespace jiwear {
namespace {

// Output edges of a run: the rising output, the falling one or both. Each edge is its own transient.
constexpr unsigned rise_edge = 1u, fall_edge = 2u, both_edges = 3u;

struct Point {
  double slew;
  double load;
  std::size_t shifts = 0;      // index into the context's shift sets
  unsigned edges = both_edges;  // what to simulate; not part of the point's identity
  bool full_window = false;     // run to the end of the settle window, for the charge of a full edge
  bool operator<(const Point& other) const {
    if (slew != other.slew) return slew < other.slew;
    if (load != other.load) return load < other.load;
    return shifts < other.shifts;
  }
};

constexpr double not_measured = std::numeric_limits<double>::quiet_NaN();

struct Measured {
  double delay_rise = not_measured, transition_rise = not_measured;  // output rising
  double delay_fall = not_measured, transition_fall = not_measured;  // output falling
  double charge_rise = not_measured, charge_fall = not_measured;     // into the related pin, input rising and falling
  bool has(unsigned edge) const { return edge == rise_edge ? !std::isnan(delay_rise) : !std::isnan(delay_fall); }
};

// One sensitised arc: related pin, output, side state and sense.
struct ArcSetup {
  std::string related;
  std::string output;
  std::map<std::string, bool> side;
  bool positive;
};

using Results = std::map<std::pair<std::size_t, Point>, Measured>;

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

int level_of(const NetLevels& levels, const std::string& net) {
  auto found = levels.find(net);
  if (found == levels.end()) throw std::runtime_error("logic evaluation has no net " + net);
  return found->second;
}

// Finds every side state that lets the related pin switch the output.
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

struct CellContext {
  const Kit& kit;
  const CornerConfig& corner;
  const CellConfig& cell;
  const Subcircuit& subcircuit;
  const std::string& netlist;
  std::vector<std::map<std::string, double>> shift_sets;
  const spice::Thresholds& thresholds;
  const CharacteriseOptions& options;
  std::string deck_template;
  double ramp_per_slew;
  std::string models;  // section-only library of the corner, or the library that the options name
  long iterations = 0;  // ngspice transient iterations of every deck run so far
};

using SettleRule = std::function<double(double load)>;

constexpr double edge_start_s = 50e-12;

// One transient: one input edge of one arc at one point, from its DC state until the output has settled
struct Run {
  std::size_t arc;
  Point point;
  bool output_rising;
  double stop;
};

bool input_rising_of(const ArcSetup& arc, bool output_rising) { return output_rising == arc.positive; }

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

// Transient iterations that a deck's closing rusage printed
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

// Simulates every edge of every point of every arc, spreading them over the workers, and keeps what was there.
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
        if (run.output_rising) {
          m.delay_rise = edge.delay_s;
          m.transition_rise = edge.transition_s;
        } else {
          m.delay_fall = edge.delay_s;
          m.transition_fall = edge.transition_s;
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

struct LoadSearch {
  double max_load;
  std::vector<double> loads;
  std::vector<double> transitions;  // slowest output transition at the first slew point
};

// Load at which the slowest output transition of any arc reaches the last slew point. Loads double from the first,
// four a batch, and the search stops after the batch in which every edge of every arc has reached the last slew point.
// A batch's settle time comes from the previous batch's slowest transition, scaled by the load, because a weak
// pull-up into a far larger load than the axis needs would not settle in any fixed window of sensible length. The
// first batch's loads are too small to bring a transition near the last slew point.
LoadSearch find_max_load(CellContext& context, const std::vector<ArcSetup>& arcs, double slew, double max_slew) {
  LoadSearch search;
  const int batches = 4, per_batch = 4;
  Results results;
  std::vector<std::vector<Point>> all(arcs.size());
  double known_load = 0.0, known_transition = 0.0;

  auto crossed = [&](std::size_t a, int edge) {
    for (const auto& point : all[a]) {
      const Measured& m = results.at({a, point});
      if ((edge ? m.transition_fall : m.transition_rise) >= max_slew) return true;
    }
    return false;
  };

  for (int batch = 0; batch < batches; ++batch) {
    std::vector<std::vector<Point>> points(arcs.size());
    std::vector<double> loads;
    for (int k = 0; k < per_batch; ++k)
      loads.push_back(context.options.min_load_f * std::pow(2.0, batch * per_batch + k));
    for (auto& list : points)
      for (double load : loads) list.push_back({slew, load});
    SettleRule settle = [=](double load) {
      if (known_load == 0.0) return 300e-12 + 6.0 * max_slew;
      return 300e-12 + 6.0 * known_transition * std::max(1.0, load / known_load);
    };
    simulate(context, arcs, points, settle, "load_search" + std::to_string(batch), results,
             context.options.search_step);
    for (std::size_t a = 0; a < arcs.size(); ++a) all[a].insert(all[a].end(), points[a].begin(), points[a].end());
    search.loads.insert(search.loads.end(), loads.begin(), loads.end());

    // slowest transition at each load, for the settle rule of later runs
    for (double load : loads) {
      double slowest = 0.0;
      for (std::size_t a = 0; a < arcs.size(); ++a) {
        const Measured& m = results.at({a, Point{slew, load}});
        slowest = std::max({slowest, m.transition_rise, m.transition_fall});
      }
      search.transitions.push_back(slowest);
      known_load = load;
      known_transition = slowest;
    }

    bool done = true;
    for (std::size_t a = 0; a < arcs.size(); ++a)
      for (int edge = 0; edge < 2; ++edge) done = done && crossed(a, edge);
    if (done) break;
  }

  std::vector<LoadCurve> curves;
  for (std::size_t a = 0; a < arcs.size(); ++a)
    for (int edge = 0; edge < 2; ++edge) {
      LoadCurve curve;
      curve.name = arcs[a].related + " to " + arcs[a].output + (edge ? " falling" : " rising");
      for (const auto& point : all[a]) {
        const Measured& m = results.at({a, point});
        curve.loads_f.push_back(point.load);
        curve.transitions_s.push_back(edge ? m.transition_fall : m.transition_rise);
      }
      curves.push_back(curve);
    }
  try {
    search.max_load = smallest_load_reaching(curves, max_slew);
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(context.cell.name + ": " + error.what());
  }
  return search;
}

SettleRule settle_rule(const std::vector<double>& loads, const std::vector<double>& transitions) {
  settle_window(loads, transitions, loads.empty() ? 0.0 : loads.front());
  return [loads, transitions](double load) { return settle_window(loads, transitions, load); };
}

struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
};

Table table_of(const Grid& grid, const std::map<std::pair<std::size_t, Point>, Measured>& results,
               const std::vector<std::size_t>& arc_states, double Measured::*field, bool take_max,
               std::size_t set = 0) {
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

// Worst relative and absolute error of linear interpolation at the check points, of the fresh values and of the
// aged-minus-fresh change, and how far past its refinement target each interval missed
struct Miss {
  double pct = 0.0;
  double ps = 0.0;
  double of_bound = 0.0;
  std::string at;
  double shift_of_bound = 0.0;
  std::string shift_at;
  std::map<std::size_t, double> slew_intervals;
  std::map<std::size_t, double> load_intervals;

  void mark(std::size_t slew_interval, std::size_t load_interval, double of_target) {
    double& slew_worst = slew_intervals[slew_interval];
    slew_worst = std::max(slew_worst, of_target);
    double& load_worst = load_intervals[load_interval];
    load_worst = std::max(load_worst, of_target);
  }
};

std::size_t interval_of(const std::vector<double>& axis, double value) {
  for (std::size_t i = 1; i < axis.size(); ++i)
    if (value <= axis[i]) return i - 1;
  return axis.size() - 2;
}

}  // namespace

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

namespace {

// What every phase reads from the kit, its header and the two netlists of a cell
struct Prepared {
  LibertyHeader header;
  spice::Thresholds thresholds;
  Subcircuit subcircuit;
  Subcircuit logic;
  std::vector<ArcSetup> arcs;
  std::string deck_template;
  double ramp_per_slew;
  std::string models;
};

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
  prepared.models = options.models.empty() ? section_library(kit, corner) : options.models;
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

// Measured edges as rows of arc, slew, load, shift set and the six measured values, a value not measured as null
nlohmann::json runs_json(const Results& results, bool shifted_only) {
  auto value = [](double v) { return std::isnan(v) ? nlohmann::json(nullptr) : nlohmann::json(v); };
  nlohmann::json rows = nlohmann::json::array();
  for (const auto& [key, m] : results) {
    if (shifted_only && key.second.shifts == 0) continue;
    rows.push_back({key.first, key.second.slew, key.second.load, key.second.shifts, value(m.delay_rise),
                    value(m.transition_rise), value(m.delay_fall), value(m.transition_fall), value(m.charge_rise),
                    value(m.charge_fall)});
  }
  return rows;
}

void add_runs(const nlohmann::json& rows, std::size_t arc_count, std::size_t set_count, const std::string& source,
              Results& results) {
  auto value = [](const nlohmann::json& v) { return v.is_null() ? not_measured : v.get<double>(); };
  try {
    for (const auto& row : rows) {
      if (!row.is_array() || row.size() != 10) throw std::runtime_error("a run row is not ten values: " + row.dump());
      std::size_t arc = row[0].get<std::size_t>();
      std::size_t set = row[3].get<std::size_t>();
      if (arc >= arc_count || set >= set_count)
        throw std::runtime_error("a run row names arc " + std::to_string(arc) + " or shift set " + std::to_string(set) +
                                 " past the cell's " + std::to_string(arc_count) + " arcs and " +
                                 std::to_string(set_count) + " sets");
      Point point{row[1].get<double>(), row[2].get<double>(), set};
      Measured m{value(row[4]), value(row[5]), value(row[6]), value(row[7]), value(row[8]), value(row[9])};
      if (!results.emplace(std::make_pair(arc, point), m).second)
        throw std::runtime_error("a run row repeats arc " + std::to_string(arc) + " at " + row.dump());
    }
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(source + ": run rows do not parse: " + error.what());
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(source + ": " + error.what());
  }
}

constexpr double shift_steps[2] = {0.04, 0.08};
double Measured::* const measured_fields[quantity_count] = {&Measured::delay_rise, &Measured::transition_rise,
                                                            &Measured::delay_fall, &Measured::transition_fall};
constexpr unsigned edge_of_quantity[quantity_count] = {rise_edge, rise_edge, fall_edge, fall_edge};

// Shift sets and points of the sweeps on a cell's grid: one set a group and step (its fingers at 40 mV or 80 mV,
// every other device at 0 V) and one a pair of an nMOS and a pMOS group on one gate net and step
struct SweepPlan {
  Grid grid;
  std::vector<std::size_t> sub_slews, sub_loads;  // sensitivity grid: every other point of each axis and the last
  std::vector<std::pair<std::size_t, std::size_t>> pairs;
  std::vector<std::pair<std::size_t, std::size_t>> screen;  // middle and corner points
  std::vector<std::map<std::string, double>> shift_sets;
  std::size_t first_pair_set = 0;
  std::map<std::size_t, std::size_t> spread_sets;  // group of two or more fingers: its first finger alone at 80 mV
  std::vector<std::pair<std::size_t, std::size_t>> spread_screen;  // corners and middle of the sensitivity grid

  std::size_t set_of(std::size_t group, int step) const { return 1 + 2 * group + step; }
  std::size_t pair_set_of(std::size_t pair, int step) const { return first_pair_set + 2 * pair + step; }
  bool on_sensitivity_grid(std::size_t i, std::size_t j) const {
    return std::binary_search(sub_slews.begin(), sub_slews.end(), i) &&
           std::binary_search(sub_loads.begin(), sub_loads.end(), j);
  }
};

SweepPlan plan_of(const std::vector<double>& slews, const std::vector<double>& loads,
                  const std::vector<GroupInfo>& groups) {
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
  std::size_t sub_last_slew = plan.sub_slews.size() - 1, sub_last_load = plan.sub_loads.size() - 1;
  for (auto [i, j] : std::vector<std::pair<std::size_t, std::size_t>>{{sub_last_slew / 2, sub_last_load / 2},
                                                                      {0, 0},
                                                                      {0, sub_last_load},
                                                                      {sub_last_slew, 0},
                                                                      {sub_last_slew, sub_last_load}})
    plan.spread_screen.push_back({plan.sub_slews[i], plan.sub_loads[j]});
  return plan;
}

// Width-weighted mean and spread, sum of share times (x - mean)^2, of a group's fingers when its first finger alone
// is at the larger step
std::pair<double, double> spread_run_shifts(const GroupInfo& group) {
  double total = 0.0;
  for (double weight : group.weights) total += weight;
  double share = group.weights.front() / total;
  double x = shift_steps[1];
  return {share * x, share * (1.0 - share) * x * x};
}


// A quantity's change from the fresh run to a shifted run at one point
double change(const Results& results, std::size_t arc, double slew, double load, std::size_t set, int q) {
  return results.at({arc, Point{slew, load, set}}).*measured_fields[q] -
         results.at({arc, Point{slew, load, 0}}).*measured_fields[q];
}

// A quantity's change in a spread run beyond what the group's response gives at the run's mean shift, on the
// sensitivity grid
double spread_excess(const Results& results, std::size_t arc, double slew, double load, const SweepPlan& plan,
                     const GroupInfo& group, std::size_t g, int q) {
  auto [linear, quadratic] = quadratic_through(change(results, arc, slew, load, plan.set_of(g, 0), q),
                                               change(results, arc, slew, load, plan.set_of(g, 1), q), shift_steps[0]);
  double mean = spread_run_shifts(group).first;
  return change(results, arc, slew, load, plan.spread_sets.at(g), q) - linear * mean - quadratic * mean * mean;
}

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

using EdgeMask = std::vector<std::vector<unsigned>>;  // [arc][group or pair]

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
      for (unsigned edge : {rise_edge, fall_edge})
        if ((active[a][g] & active[a][h] & edge) &&
            moves(plan, results, options.resolution_s, a, plan.pair_set_of(p, 1), edge,
                  {plan.set_of(g, 1), plan.set_of(h, 1)}))
          coupled[a][p] |= edge;
    }
  }
  return coupled;
}

// A group on the related pin has a kink in its response where the arc turns from ramp-dominated to load-dominated,
// so it takes 40 mV and 80 mV at every grid point on each edge where its 80 mV change reaches slope_points_s somewhere
// on the sensitivity grid. Below that, a slope read between points cannot miss by more than a fraction of the
// aged-minus-fresh bound.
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

// Edges on which unequal fingers move an active group's arc by the resolution, at some spread screen point, beyond
// what the group's response gives at their mean shift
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

struct Axes {
  Grid grid;
  std::vector<double> settle_loads;
  std::vector<double> settle_transitions;
};

struct StepChoice {
  TimeStep step;
  std::vector<std::pair<double, double>> points;
  std::vector<StepTrial> trials;
};

struct Refinement {
  Grid grid;
  Results results;
  Miss miss;
};

// Axes: the kit's slew axis and a load axis that ends where the slowest output transition reaches the last slew point
Axes search_axes(CellContext& context, const std::vector<ArcSetup>& arcs) {
  const Kit& kit = context.kit;
  const CharacteriseOptions& options = context.options;
  if (!kit.slew_axis)
    throw std::runtime_error(kit.name + " has no [slew_axis] in its kit file; make characterise searches it");
  double min_slew = kit.slew_axis->first_s;
  double max_slew = kit.slew_axis->last_s;
  Axes axes;
  Grid& grid = axes.grid;
  std::vector<double>& settle_loads = axes.settle_loads;
  std::vector<double>& settle_transitions = axes.settle_transitions;
  {
    LoadSearch search = find_max_load(context, arcs, min_slew, max_slew);
    grid.slews = log_spaced(min_slew, max_slew, options.grid_points);
    grid.loads = log_spaced(options.min_load_f, search.max_load, options.grid_points);
    settle_loads = search.loads;
    settle_transitions = search.transitions;
  }
  return axes;
}

// Time step: the cheapest candidate within step_bound_s of the reference step at the corners and centre of the grid
StepChoice choose_time_step(CellContext& context, const std::vector<ArcSetup>& arcs, const Grid& grid,
                            const SettleRule& settle) {
  const CornerConfig& corner = context.corner;
  const CellConfig& cell = context.cell;
  const CharacteriseOptions& options = context.options;
  std::vector<std::pair<double, double>> step_points = {{grid.slews.front(), grid.loads.front()},
                                                        {grid.slews.front(), grid.loads.back()},
                                                        {grid.slews.back(), grid.loads.front()},
                                                        {grid.slews.back(), grid.loads.back()},
                                                        {grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]}};
  std::vector<StepTrial> trials;
  {
    std::vector<std::vector<Point>> wanted(arcs.size());
    for (auto& list : wanted)
      for (const auto& [slew, load] : step_points) list.push_back({slew, load});
    auto run_setting = [&](const TimeStep& setting, const std::string& stage, Results& out) {
      long before = context.iterations;
      simulate(context, arcs, wanted, settle, stage, out, setting);
      return context.iterations - before;
    };
    Results reference;
    long reference_iterations = run_setting(options.reference_step, "step_reference", reference);
    auto as_points = [](const Results& results) {
      std::vector<PointResult> points;
      for (const auto& [key, m] : results)
        points.push_back({m.delay_rise, m.transition_rise, m.delay_fall, m.transition_fall, m.charge_rise, m.charge_fall});
      return points;
    };
    for (std::size_t k = 0; k < options.step_candidates.size(); ++k) {
      Results trial;
      StepTrial row{options.step_candidates[k], 0.0, "", run_setting(options.step_candidates[k],
                                                                        "step_candidate" + std::to_string(k), trial)};
      StepVerdict worst = worst_step(as_points(trial), as_points(reference), options.step_bound_s);
      const auto& key = std::next(trial.begin(), worst.point)->first;
      std::ostringstream where;
      where << arcs[key.first].related << " " << worst.quantity << " at " << key.second.slew * 1e12 << " ps, "
            << key.second.load * 1e15 << " fF";
      row.worst_s = worst.largest_s;
      row.worst_at = where.str();
      trials.push_back(row);
    }
    trials.push_back({options.reference_step, 0.0, "the reference itself", reference_iterations});
  }
  const StepTrial& chosen = cheapest_within(trials, options.step_bound_s);
  TimeStep step = chosen.setting;
  std::cout << "  " << cell.name << " " << corner.name << ": time step " << describe(step) << ", "
            << chosen.iterations << " iterations at the step points, " << std::setprecision(3)
            << chosen.worst_s * 1e12 << " ps off the reference" << std::endl;
  return {step, step_points, trials};
}

// Grid refinement: the grid and the centre of every grid cell, fresh and with every transistor at the larger shift
// step, splitting the intervals that miss their target until none does or the cap is reached
Refinement refine_grid(CellContext& context, const std::vector<ArcSetup>& arcs, Grid grid, const SettleRule& settle,
                       const TimeStep& step) {
  const CornerConfig& corner = context.corner;
  const CellConfig& cell = context.cell;
  const CharacteriseOptions& options = context.options;
  context.shift_sets = {{}, {}};
  for (const auto& device : context.subcircuit.transistors) context.shift_sets[1][device.name] = shift_steps[1];
  Results results, aged;
  Miss miss;
  int rounds = options.refine_rounds;
  for (int round = 0; round < rounds; ++round) {
    std::vector<std::vector<Point>> wanted(arcs.size()), wanted_aged(arcs.size());
    std::vector<Point> checks;
    for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j)
        // the centre of each grid cell, where bilinear interpolation leans on all four corners
        checks.push_back({0.5 * (grid.slews[i] + grid.slews[i + 1]), 0.5 * (grid.loads[j] + grid.loads[j + 1])});
    for (std::size_t a = 0; a < arcs.size(); ++a) {
      // the first grid point gives the pin capacitance, from the charge of a full edge
      wanted[a].push_back({grid.slews.front(), grid.loads.front(), 0, both_edges, true});
      for (double slew : grid.slews)
        for (double load : grid.loads) wanted[a].push_back({slew, load});
      for (const auto& point : checks) wanted[a].push_back(point);
      for (const auto& point : wanted[a])
        if (!point.full_window) wanted_aged[a].push_back({point.slew, point.load, 1});
    }
    simulate(context, arcs, wanted, settle, "round" + std::to_string(round), results, step);
    simulate(context, arcs, wanted_aged, settle, "round" + std::to_string(round) + "_aged", aged, step);

    // compare the tables with ngspice at the check points, fresh and aged minus fresh
    miss = Miss{};
    std::string worst_where;
    static const char* field_names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (std::size_t a = 0; a < arcs.size(); ++a) {
      for (int q = 0; q < quantity_count; ++q) {
        double Measured::*field = measured_fields[q];
        Table table = table_of(grid, results, {a}, field, false);
        Table aged_table = table_of(grid, aged, {a}, field, false, 1);
        for (const auto& point : checks) {
          double simulated = results.at({a, point}).*field;
          double table_value = interpolate(grid.slews, grid.loads, table, point.slew, point.load);
          double error_s = std::fabs(table_value - simulated);
          double error_pct = 100.0 * error_s / std::max(std::fabs(simulated), 1e-15);
          double of_target = std::min(error_pct / options.refine_pct, error_s / (options.refine_ps * 1e-12));
          double counted_pct = error_s > 2e-12 ? error_pct : 0.0;
          std::ostringstream where;
          where << arcs[a].related << " " << field_names[q] << " at " << point.slew * 1e12 << " ps, "
                << point.load * 1e15 << " fF";
          std::string place = where.str();
          where << ": table " << table_value * 1e12 << " ps, ngspice " << simulated * 1e12 << " ps";
          if (counted_pct > miss.pct) worst_where = where.str();
          double bound = std::max(options.between_points_pct / 100.0 * std::fabs(simulated),
                                  options.between_points_ps * 1e-12);
          if (error_s / bound > miss.of_bound) {
            miss.of_bound = error_s / bound;
            miss.at = where.str();
          }
          miss.pct = std::max(miss.pct, counted_pct);
          miss.ps = std::max(miss.ps, error_s * 1e12);
          if (of_target > 1.0)
            miss.mark(interval_of(grid.slews, point.slew), interval_of(grid.loads, point.load), of_target);

          // aged minus fresh, against the target and the bound of the aged-minus-fresh checks
          double spice_shift = aged.at({a, Point{point.slew, point.load, 1}}).*field - simulated;
          double table_shift = interpolate(grid.slews, grid.loads, aged_table, point.slew, point.load) - table_value;
          double shift_error = std::fabs(table_shift - spice_shift);
          double shift_target = std::max(options.refine_shift_pct / 100.0 * std::fabs(spice_shift),
                                         options.refine_shift_ps * 1e-12);
          double shift_bound = std::max(options.shift_between_points_pct / 100.0 * std::fabs(spice_shift),
                                        options.shift_between_points_ps * 1e-12);
          if (shift_error / shift_bound > miss.shift_of_bound) {
            miss.shift_of_bound = shift_error / shift_bound;
            std::ostringstream shift_where;
            shift_where << place << ": table shift " << table_shift * 1e12 << " ps, ngspice " << spice_shift * 1e12
                        << " ps";
            miss.shift_at = shift_where.str();
          }
          if (shift_error > shift_target)
            miss.mark(interval_of(grid.slews, point.slew), interval_of(grid.loads, point.load),
                      shift_error / shift_target);
        }
      }
    }
    std::cout << "  " << cell.name << " " << corner.name << " round " << round << ": " << grid.slews.size() << " x "
              << grid.loads.size() << " grid, worst between points " << std::fixed << std::setprecision(2) << miss.pct
              << "% (above 2 ps) and " << miss.ps << " ps, aged minus fresh " << miss.shift_of_bound
              << " of its bound" << std::defaultfloat << std::endl;
    if (!worst_where.empty()) std::cout << "    worst: " << worst_where << std::endl;
    if (!miss.shift_at.empty()) std::cout << "    worst aged minus fresh: " << miss.shift_at << std::endl;
    if (miss.slew_intervals.empty() && miss.load_intervals.empty()) break;
    if (round + 1 == rounds) break;

    // split the intervals that missed, the worst first while an axis has room
    std::vector<double> slews = split_worst_intervals(grid.slews, miss.slew_intervals, options.max_axis_points);
    std::vector<double> loads = split_worst_intervals(grid.loads, miss.load_intervals, options.max_axis_points);
    bool grew = slews.size() > grid.slews.size() || loads.size() > grid.loads.size();
    grid.slews = slews;
    grid.loads = loads;
    if (!grew) break;
  }
  return {grid, results, miss};
}

// The sweep steps of one set of related pins, on the setup's grid
struct SweepState {
  CellContext& context;
  const std::vector<ArcSetup>& arcs;
  const std::vector<bool>& chosen;
  const std::vector<GroupInfo>& groups;
  const SweepPlan& plan;
  const SettleRule& settle;
  const std::string& label;
  const TimeStep& step;
  Results& results;
  const Grid& grid = plan.grid;
  const CharacteriseOptions& options = context.options;

  std::pair<EdgeMask, EdgeMask> screen_groups();
  void run_sensitivities(const EdgeMask& active, const EdgeMask& coupled);
  EdgeMask screen_spreads(const EdgeMask& active);
  void run_slopes(const EdgeMask& active, const EdgeMask& spread);
  void run(const std::vector<std::vector<Point>>& wanted, const std::string& stage) {
    simulate(context, arcs, wanted, settle, label + stage, results, step);
  }
};

// Screening: every group at 80 mV at the middle and corner points, then each pair on one gate net where both of its
// groups move the arc
std::pair<EdgeMask, EdgeMask> SweepState::screen_groups() {
  // screen every group at 80 mV at the middle and corner points, edge by edge
  std::vector<std::vector<Point>> wanted(arcs.size());
  for (std::size_t a = 0; a < arcs.size(); ++a)
    if (chosen[a])
      for (std::size_t g = 0; g < groups.size(); ++g)
        for (const auto& [i, j] : plan.screen) wanted[a].push_back({grid.slews[i], grid.loads[j], plan.set_of(g, 1)});
  run(wanted, "screen");
  EdgeMask active = active_groups(plan, results, chosen, groups.size(), options);

  // screen each pair on one gate net on the edges where both of its groups move the arc
  wanted.assign(arcs.size(), {});
  for (std::size_t a = 0; a < arcs.size(); ++a)
    for (std::size_t p = 0; p < plan.pairs.size(); ++p) {
      unsigned edges = active[a][plan.pairs[p].first] & active[a][plan.pairs[p].second];
      if (!edges) continue;
      for (const auto& [i, j] : plan.screen)
        wanted[a].push_back({grid.slews[i], grid.loads[j], plan.pair_set_of(p, 1), edges});
    }
  run(wanted, "pair_screen");
  EdgeMask coupled = coupled_pairs(plan, results, chosen, active, options);
  return {active, coupled};
}

// Sensitivities: active groups and coupled pairs at both steps on the sensitivity grid, on the edges that they move
void SweepState::run_sensitivities(const EdgeMask& active, const EdgeMask& coupled) {
  std::vector<std::vector<Point>> wanted(arcs.size());
  for (std::size_t a = 0; a < arcs.size(); ++a) {
    for (std::size_t g = 0; g < groups.size(); ++g) {
      if (!active[a][g]) continue;
      for (std::size_t i : plan.sub_slews)
        for (std::size_t j : plan.sub_loads)
          for (int step_index = 0; step_index < 2; ++step_index)
            wanted[a].push_back({grid.slews[i], grid.loads[j], plan.set_of(g, step_index), active[a][g]});
    }
    for (std::size_t p = 0; p < plan.pairs.size(); ++p) {
      if (!coupled[a][p]) continue;
      for (std::size_t i : plan.sub_slews)
        for (std::size_t j : plan.sub_loads)
          for (int step_index = 0; step_index < 2; ++step_index)
            wanted[a].push_back({grid.slews[i], grid.loads[j], plan.pair_set_of(p, step_index), coupled[a][p]});
    }
  }
  run(wanted, "sensitivity");
}

// Finger spreads: each active group with its first finger alone at 80 mV at the spread screen points
EdgeMask SweepState::screen_spreads(const EdgeMask& active) {
  std::vector<std::vector<Point>> wanted(arcs.size());
  for (std::size_t a = 0; a < arcs.size(); ++a)
    for (const auto& [g, set] : plan.spread_sets) {
      if (!chosen[a] || !active[a][g]) continue;
      for (const auto& [i, j] : plan.spread_screen) wanted[a].push_back({grid.slews[i], grid.loads[j], set, active[a][g]});
    }
  run(wanted, "spread_screen");
  return spread_groups(plan, results, chosen, groups, active, options);
}

// Slopes and spreads: related-pin groups whose change earns them at both steps at every other grid point, and spread
// runs on the sensitivity grid for groups whose fingers moved the arc apart
void SweepState::run_slopes(const EdgeMask& active, const EdgeMask& spread) {
  EdgeMask full_slope = slope_groups(plan, results, arcs, chosen, groups, active, options);
  std::vector<std::vector<Point>> wanted(arcs.size());
  for (std::size_t a = 0; a < arcs.size(); ++a)
    for (std::size_t g = 0; g < groups.size(); ++g) {
      if (spread[a][g])
        for (std::size_t i : plan.sub_slews)
          for (std::size_t j : plan.sub_loads)
            wanted[a].push_back({grid.slews[i], grid.loads[j], plan.spread_sets.at(g), spread[a][g]});
      if (!full_slope[a][g]) continue;
      for (std::size_t i = 0; i < grid.slews.size(); ++i)
        for (std::size_t j = 0; j < grid.loads.size(); ++j)
          if (!plan.on_sensitivity_grid(i, j))
            for (int step_index = 0; step_index < 2; ++step_index)
              wanted[a].push_back({grid.slews[i], grid.loads[j], plan.set_of(g, step_index), full_slope[a][g]});
    }
  run(wanted, "slope");
}

}  // namespace

CellSetup setup_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const std::string& netlist,
                     const std::string& logic_netlist, const CharacteriseOptions& options) {
  Prepared prepared = prepare(kit, corner, cell, netlist, logic_netlist, options);
  CellContext context = context_of(kit, corner, cell, prepared, netlist, options);
  const std::vector<ArcSetup>& arcs = prepared.arcs;
  long transients_before = spice::transient_count();

  Axes axes = search_axes(context, arcs);
  Grid grid = axes.grid;
  const std::vector<double>& settle_loads = axes.settle_loads;
  const std::vector<double>& settle_transitions = axes.settle_transitions;
  SettleRule settle = settle_rule(settle_loads, settle_transitions);

  StepChoice choice = choose_time_step(context, arcs, grid, settle);
  const TimeStep& step = choice.step;
  const auto& step_points = choice.points;
  const auto& trials = choice.trials;

  Refinement refinement = refine_grid(context, arcs, grid, settle, step);
  grid = refinement.grid;
  const Results& results = refinement.results;
  const Miss& miss = refinement.miss;

  // refuse a grid that refinement left short of the checks' bound
  CellSetup setup;
  setup.cell = cell.name;
  setup.corner = corner.name;
  setup.arcs = labels_of(arcs);
  setup.slews_s = grid.slews;
  setup.loads_f = grid.loads;
  setup.settle_loads_f = settle_loads;
  setup.settle_transitions_s = settle_transitions;
  setup.time_step = step;
  setup.time_step_points = step_points;
  setup.time_step_trials = trials;
  setup.worst_between_points_pct = miss.pct;
  setup.worst_between_points_ps = miss.ps;
  setup.worst_between_points_of_bound = miss.of_bound;
  setup.worst_between_points_at = miss.at;
  setup.worst_shift_between_points_of_bound = miss.shift_of_bound;
  setup.worst_shift_between_points_at = miss.shift_at;
  std::cout << "  " << cell.name << " " << corner.name << ": worst between points " << std::setprecision(3)
            << miss.of_bound << " of the " << options.between_points_pct << "% or " << options.between_points_ps
            << " ps bound (" << miss.at << ")" << std::endl;
  std::cout << "  " << cell.name << " " << corner.name << ": worst aged minus fresh between points "
            << std::setprecision(3) << miss.shift_of_bound << " of the " << options.shift_between_points_pct
            << "% or " << options.shift_between_points_ps << " ps bound (" << miss.shift_at << ")" << std::endl;
  CellResult figures;
  figures.cell = cell.name;
  figures.worst_between_points_of_bound = miss.of_bound;
  figures.worst_between_points_at = miss.at;
  figures.worst_shift_between_points_of_bound = miss.shift_of_bound;
  figures.worst_shift_between_points_at = miss.shift_at;
  check_between_points(figures, options);

  setup.runs = runs_json(results, false);
  setup.transients = spice::transient_count() - transients_before;
  setup.iterations = context.iterations;
  return setup;
}

CellSweep sweep_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const std::string& netlist,
                     const std::string& logic_netlist, const std::string& device_fits, const CellSetup& setup,
                     const std::vector<std::string>& related_pins, const CharacteriseOptions& options) {
  Prepared prepared = prepare(kit, corner, cell, netlist, logic_netlist, options);
  const std::vector<ArcSetup>& arcs = prepared.arcs;
  check_setup(setup, cell, corner, arcs);
  std::vector<GroupInfo> groups = transistor_groups(prepared.logic, device_fits);
  SweepPlan plan = plan_of(setup.slews_s, setup.loads_f, groups);
  CellContext context = context_of(kit, corner, cell, prepared, netlist, options);
  context.shift_sets = plan.shift_sets;
  long transients_before = spice::transient_count();
  std::vector<bool> chosen = arcs_of_pins(arcs, cell, related_pins);
  Results results;
  add_runs(setup.runs, arcs.size(), plan.shift_sets.size(), "setup of " + cell.name, results);
  SettleRule settle = settle_rule(setup.settle_loads_f, setup.settle_transitions_s);
  std::string label;
  for (const auto& pin : related_pins) label += pin + "_";

  SweepState steps{context, arcs, chosen, groups, plan, settle, label, setup.time_step, results};
  auto [active, coupled] = steps.screen_groups();
  steps.run_sensitivities(active, coupled);
  EdgeMask spread = steps.screen_spreads(active);
  steps.run_slopes(active, spread);

  CellSweep sweep;
  sweep.cell = cell.name;
  sweep.corner = corner.name;
  sweep.related = related_pins;
  sweep.runs = runs_json(results, true);
  sweep.transients = spice::transient_count() - transients_before;
  sweep.iterations = context.iterations;
  return sweep;
}

CellResult assemble_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                         const std::string& netlist, const std::string& logic_netlist, const std::string& device_fits,
                         const CellSetup& setup, const std::vector<CellSweep>& sweeps,
                         const CharacteriseOptions& options) {
  Prepared prepared = prepare(kit, corner, cell, netlist, logic_netlist, options);
  const std::vector<ArcSetup>& arcs = prepared.arcs;
  const Subcircuit& logic = prepared.logic;
  check_setup(setup, cell, corner, arcs);
  std::vector<GroupInfo> transistor_sets = transistor_groups(logic, device_fits);
  SweepPlan plan = plan_of(setup.slews_s, setup.loads_f, transistor_sets);
  const Grid& grid = plan.grid;
  const auto& sub_slews = plan.sub_slews;
  const auto& sub_loads = plan.sub_loads;

  // every arc's related pin swept once
  Results results;
  add_runs(setup.runs, arcs.size(), plan.shift_sets.size(), "setup of " + cell.name, results);
  std::set<std::string> swept;
  long transients = setup.transients, iterations = setup.iterations;
  for (const auto& sweep : sweeps) {
    if (sweep.cell != cell.name || sweep.corner != corner.name)
      throw std::runtime_error("a sweep of " + sweep.cell + " at " + sweep.corner + " does not serve " + cell.name);
    for (const auto& pin : sweep.related)
      if (!swept.insert(pin).second) throw std::runtime_error(cell.name + ": input " + pin + " swept twice");
    add_runs(sweep.runs, arcs.size(), plan.shift_sets.size(), "sweep of " + cell.name, results);
    transients += sweep.transients;
    iterations += sweep.iterations;
  }
  for (const auto& arc : arcs)
    if (!swept.count(arc.related)) throw std::runtime_error(cell.name + ": no sweep of input " + arc.related);

  std::vector<bool> every(arcs.size(), true);
  EdgeMask active = active_groups(plan, results, every, transistor_sets.size(), options);
  EdgeMask coupled = coupled_pairs(plan, results, every, active, options);
  EdgeMask full_slope = slope_groups(plan, results, arcs, every, transistor_sets, active, options);
  EdgeMask spread = spread_groups(plan, results, every, transistor_sets, active, options);
  auto change_at = [&](std::size_t a, double slew, double load, std::size_t set, int q) {
    return change(results, a, slew, load, set, q);
  };

  CellResult result;
  result.cell = cell.name;
  result.worst_between_points_pct = setup.worst_between_points_pct;
  result.worst_between_points_ps = setup.worst_between_points_ps;
  result.worst_between_points_of_bound = setup.worst_between_points_of_bound;
  result.worst_between_points_at = setup.worst_between_points_at;
  result.worst_shift_between_points_of_bound = setup.worst_shift_between_points_of_bound;
  result.worst_shift_between_points_at = setup.worst_shift_between_points_at;
  result.corner = corner.name;
  result.vdd = corner.vdd;
  result.slews_s = grid.slews;
  result.loads_f = grid.loads;
  result.sensitivity_slews = sub_slews;
  result.sensitivity_loads = sub_loads;
  result.groups = transistor_sets;
  result.settle_loads_f = setup.settle_loads_f;
  result.settle_transitions_s = setup.settle_transitions_s;
  result.time_step = setup.time_step;
  result.time_step_points = setup.time_step_points;
  result.time_step_trials = setup.time_step_trials;

  std::vector<double> sub_slew_axis, sub_load_axis;
  for (std::size_t i : sub_slews) sub_slew_axis.push_back(grid.slews[i]);
  for (std::size_t j : sub_loads) sub_load_axis.push_back(grid.loads[j]);
  auto zero_table = [](std::size_t rows, std::size_t columns) { return Table(rows, std::vector<double>(columns, 0.0)); };

  // side states of each arc
  std::map<std::pair<std::string, std::string>, std::vector<std::size_t>> arc_states;
  for (std::size_t a = 0; a < arcs.size(); ++a) arc_states[{arcs[a].related, arcs[a].output}].push_back(a);

  // fit one side state's fresh tables and per-group responses
  auto fit_state = [&](std::size_t a) {
    StateTables state;
    state.side = arcs[a].side;
    state.positive = arcs[a].positive;
    for (int q = 0; q < quantity_count; ++q) state.fresh[q] = table_of(grid, results, {a}, measured_fields[q], false);
    for (std::size_t g = 0; g < transistor_sets.size(); ++g) {
      Sensitivity response;
      response.zero = !active[a][g];
      if (!response.zero) {
        response.full_curvature = full_slope[a][g] != 0u;
        for (int q = 0; q < quantity_count; ++q) {
          response.quadratic[q] = response.full_curvature ? zero_table(grid.slews.size(), grid.loads.size())
                                                          : zero_table(sub_slews.size(), sub_loads.size());
          response.linear[q] = zero_table(grid.slews.size(), grid.loads.size());
          if (!(active[a][g] & edge_of_quantity[q])) continue;

          // curvature and slope on the sensitivity grid, through both steps
          Table sub_linear = zero_table(sub_slews.size(), sub_loads.size());
          Table sub_quadratic = zero_table(sub_slews.size(), sub_loads.size());
          for (std::size_t i = 0; i < sub_slews.size(); ++i)
            for (std::size_t j = 0; j < sub_loads.size(); ++j) {
              double slew = grid.slews[sub_slews[i]], load = grid.loads[sub_loads[j]];
              auto [linear, quadratic] = quadratic_through(change_at(a, slew, load, plan.set_of(g, 0), q),
                                                           change_at(a, slew, load, plan.set_of(g, 1), q),
                                                           shift_steps[0]);
              sub_linear[i][j] = linear;
              sub_quadratic[i][j] = quadratic;
            }
          if (!response.full_curvature) response.quadratic[q] = sub_quadratic;

          // both at every grid point: from its own runs where there are some, else read from the sensitivity grid
          for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
              double slew = grid.slews[i], load = grid.loads[j];
              if (!(full_slope[a][g] & edge_of_quantity[q]) || plan.on_sensitivity_grid(i, j)) {
                response.linear[q][i][j] = interpolate(sub_slew_axis, sub_load_axis, sub_linear, slew, load);
                if (response.full_curvature)
                  response.quadratic[q][i][j] = interpolate(sub_slew_axis, sub_load_axis, sub_quadratic, slew, load);
                continue;
              }
              auto [linear, quadratic] = quadratic_through(change_at(a, slew, load, plan.set_of(g, 0), q),
                                                           change_at(a, slew, load, plan.set_of(g, 1), q),
                                                           shift_steps[0]);
              response.linear[q][i][j] = linear;
              response.quadratic[q][i][j] = quadratic;
            }
        }

        // unequal fingers: the excess of the spread run over the group's response, per unit of finger spread
        if (spread[a][g]) {
          double variance = spread_run_shifts(transistor_sets[g]).second;
          for (int q = 0; q < quantity_count; ++q) {
            response.spread[q] = zero_table(sub_slews.size(), sub_loads.size());
            if (!(spread[a][g] & edge_of_quantity[q])) continue;
            for (std::size_t i = 0; i < sub_slews.size(); ++i)
              for (std::size_t j = 0; j < sub_loads.size(); ++j)
                response.spread[q][i][j] = spread_excess(results, a, grid.slews[sub_slews[i]],
                                                         grid.loads[sub_loads[j]], plan, transistor_sets[g], g, q) /
                                           variance;
          }
        }
      }
      state.groups.push_back(response);
    }
    for (std::size_t p = 0; p < plan.pairs.size(); ++p) {
      auto [g, h] = plan.pairs[p];
      if (!coupled[a][p]) continue;
      Coupling coupling;
      coupling.first = g;
      coupling.second = h;
      for (int q = 0; q < quantity_count; ++q) {
        coupling.product[q] = zero_table(sub_slews.size(), sub_loads.size());
        if (!(coupled[a][p] & edge_of_quantity[q])) continue;
        for (std::size_t i = 0; i < sub_slews.size(); ++i)
          for (std::size_t j = 0; j < sub_loads.size(); ++j) {
            double slew = grid.slews[sub_slews[i]], load = grid.loads[sub_loads[j]];
            double excess[2];
            for (int step_index = 0; step_index < 2; ++step_index)
              excess[step_index] = change_at(a, slew, load, plan.pair_set_of(p, step_index), q) -
                                   change_at(a, slew, load, plan.set_of(g, step_index), q) -
                                   change_at(a, slew, load, plan.set_of(h, step_index), q);
            coupling.product[q][i][j] = coupling_through(excess[0], excess[1], shift_steps[0]);
          }
      }
      state.couplings.push_back(coupling);
    }
    return state;
  };

  // timing groups of each arc by its kind: a unate arc's states together, a non-unate arc's one a state
  for (const auto& [key, states] : arc_states) {
    std::vector<bool> senses;
    for (std::size_t a : states) senses.push_back(arcs[a].positive);
    ArcKind kind = arc_kind(senses);
    for (const auto& members : timing_groups(senses)) {
      std::vector<std::size_t> group;
      for (std::size_t member : members) group.push_back(states[member]);
      ArcResult arc;
      arc.related = key.first;
      arc.output = key.second;
      arc.sense = arcs[group.front()].positive ? "positive_unate" : "negative_unate";
      if (kind == ArcKind::non_unate) {
        arc.when = when_of(arcs[group.front()].side);
        arc.sdf_cond = sdf_cond_of(arcs[group.front()].side);
      }
      for (std::size_t a : group) arc.states.push_back(fit_state(a));
      result.arcs.push_back(arc);
    }

    // charge over swing of a full edge at the first grid point
    const Measured& m = results.at({states.front(), Point{grid.slews.front(), grid.loads.front(), 0}});
    result.capacitance[key.first] = {m.charge_rise / corner.vdd, m.charge_fall / corner.vdd};
  }
  set_liberty_tables(result, std::vector<double>(transistor_sets.size(), 0.0));
  for (const auto& output : cell.outputs)
    result.functions[output] = liberty_function(logic, kit.supplies, cell.inputs, output);
  result.transients = transients;
  result.iterations = iterations;
  std::cout << "  " << cell.name << ": " << transistor_sets.size() << " transistor groups, " << result.transients
            << " transients, " << result.iterations << " ngspice transient iterations" << std::endl;
  return result;
}

CellResult characterise_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                             const std::string& netlist, const std::string& logic_netlist,
                             const std::string& device_fits, const CharacteriseOptions& options) {
  // Each phase reads the previous one's file form, so that this runner and the job list see the same numbers.
  CellSetup setup = cell_setup_from_json(to_json(setup_cell(kit, corner, cell, netlist, logic_netlist, options)));
  CellSweep sweep = cell_sweep_from_json(
      to_json(sweep_cell(kit, corner, cell, netlist, logic_netlist, device_fits, setup, cell.inputs, options)));
  return assemble_cell(kit, corner, cell, netlist, logic_netlist, device_fits, setup, {sweep}, options);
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
                      options.models.empty() ? section_library(kit, corner) : options.models};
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

nlohmann::json to_json(const CellResult& r) {
  nlohmann::json j;
  j["cell"] = r.cell;
  j["corner"] = r.corner;
  j["vdd_v"] = r.vdd;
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
          {"worst_shift_between_points_of_bound", setup.worst_shift_between_points_of_bound},
          {"worst_shift_between_points_at", setup.worst_shift_between_points_at},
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
    setup.worst_shift_between_points_of_bound = j.at("worst_shift_between_points_of_bound");
    setup.worst_shift_between_points_at = j.at("worst_shift_between_points_at");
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
