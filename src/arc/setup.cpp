// Setup phase of a characterisation: axes, time step and grid refinement
#include "jiwear/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "runs.hpp"

namespace jiwear {

using namespace detail;

namespace {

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
// step, splitting the intervals that miss their target until none does or the cap is reached. The aged-minus-fresh
// figure of this bilinear reading is printed and steers the splits, and the stored centre figure of the assembled
// model, which reads the switching groups on their ramp-end knots, is the one that judges the model.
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

}  // namespace jiwear
