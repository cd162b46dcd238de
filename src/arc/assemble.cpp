// Assembly of a characterisation: the arc model from the setup and sweeps, and the whole run in one process
#include "jiwear/characterise.hpp"

#include <cmath>
#include <iomanip>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jiwear/stress.hpp"
#include "runs.hpp"

namespace jiwear {

using namespace detail;

CellResult assemble_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                         const std::string& netlist, const std::string& logic_netlist, const std::string& device_fits,
                         const CellSetup& setup, const std::vector<CellSweep>& sweeps,
                         const CharacteriseOptions& options) {
  Prepared prepared = prepare(kit, corner, cell, netlist, logic_netlist, options);
  const std::vector<ArcSetup>& arcs = prepared.arcs;
  const Subcircuit& logic = prepared.logic;
  check_setup(setup, cell, corner, arcs);
  std::vector<GroupInfo> transistor_sets = transistor_groups(logic, device_fits);
  SweepPlan plan = plan_of(setup.slews_s, setup.loads_f, transistor_sets, logic, kit.supplies);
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
  EdgeMask switching = switching_mask(arcs, every, transistor_sets, logic, kit.supplies, active);
  EdgeMask full_slope =
      with_switching(slope_groups(plan, results, arcs, every, transistor_sets, active, options), switching);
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
  result.corner = corner.name;
  result.vdd = corner.vdd;
  result.ramp_per_slew = prepared.ramp_per_slew;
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

    // fresh ramp-end margins, and each switching group's delay and slew on the ramp-end knots of its edge
    state.ramp_end[edge_rise] = table_of(grid, results, {a}, &Measured::ramp_end_rise, false);
    state.ramp_end[edge_fall] = table_of(grid, results, {a}, &Measured::ramp_end_fall, false);
    for (unsigned edge : {rise_edge, fall_edge}) {
      std::vector<std::size_t> switching_here;
      for (std::size_t g = 0; g < transistor_sets.size(); ++g)
        if (switching[a][g] & edge) switching_here.push_back(g);
      if (switching_here.empty()) continue;
      auto margins = grid_margins(results, grid, a, edge, corner.vdd, prepared.ramp_per_slew);
      auto knots = place_knots(grid.loads, margins);
      for (std::size_t g : switching_here)
        for (int q = 0; q < quantity_count; ++q) {
          if (edge_of_quantity[q] != edge) continue;
          RampResponse ramp;
          ramp.group = g;
          ramp.quantity = q;
          auto knot_at = [&](double slew, double load, double margin) {
            auto [linear, quadratic] = quadratic_through(change_at(a, slew, load, plan.set_of(g, 0), q),
                                                         change_at(a, slew, load, plan.set_of(g, 1), q), shift_steps[0]);
            return RampKnot{load, margin, linear, quadratic};
          };
          for (std::size_t i = 0; i < grid.slews.size(); ++i) {
            std::vector<RampKnot> on_grid, placed;
            for (std::size_t j = 0; j < grid.loads.size(); ++j)
              on_grid.push_back(knot_at(grid.slews[i], grid.loads[j], margins[i][j]));
            for (const auto& knot : knots[i]) {
              const Measured& fresh = results.at({a, Point{grid.slews[i], knot.load_f, 0}});
              double seconds = edge == rise_edge ? fresh.ramp_end_rise : fresh.ramp_end_fall;
              double margin = ramp_margin_v(seconds, corner.vdd, grid.slews[i], prepared.ramp_per_slew);
              placed.push_back(knot_at(grid.slews[i], knot.load_f, margin));
            }
            ramp.rows.push_back(build_row(on_grid, placed));
          }
          state.ramp.push_back(ramp);
        }
    }
    return state;
  };

  // The stored between-points figure of one timing group: its aged-minus-fresh delay and slew against ngspice's at
  // the centre of every grid cell, at each centre shift set, over the larger of 10% and 0.5 ps, the slowest state of
  // each side
  auto centre_figure = [&](ArcResult& arc, const std::vector<std::size_t>& members) {
    static const char* names[quantity_count] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    std::vector<double> zeros(transistor_sets.size(), 0.0);
    auto slowest = [&](double slew, double load, std::size_t set, int q) {
      double worst = 0.0;
      for (std::size_t k = 0; k < members.size(); ++k) {
        double value = results.at({members[k], Point{slew, load, set}}).*measured_fields[q];
        if (k == 0 || value > worst) worst = value;
      }
      return worst;
    };
    arc.centre_of_bound = 0.0;
    arc.centre_at.clear();
    for (const auto& [slew, load] : cell_centres(grid)) {
      ArcValues fresh_model = evaluate_arc(result, arc, slew, load, zeros);
      for (std::size_t k = 0; k < plan.centre_names.size(); ++k) {
        const auto& shifts = plan.shift_sets[plan.first_centre_set + k];
        ArcValues aged_model = evaluate_arc(result, arc, slew, load, group_shifts(result, shifts),
                                            group_spreads(result, shifts));
        for (int q = 0; q < quantity_count; ++q) {
          double spice_shift = slowest(slew, load, plan.first_centre_set + k, q) - slowest(slew, load, 0, q);
          double model_shift = aged_model[q] - fresh_model[q];
          double bound = std::max(options.shift_between_points_pct / 100.0 * std::fabs(spice_shift),
                                  options.shift_between_points_ps * 1e-12);
          double of_bound = std::fabs(model_shift - spice_shift) / bound;
          if (!std::isfinite(of_bound))
            throw std::runtime_error(cell.name + " " + arc_label(arc) + ": the centre figure is not a number");
          if (of_bound <= arc.centre_of_bound && !arc.centre_at.empty()) continue;
          std::ostringstream where;
          where << names[q] << " at " << slew * 1e12 << " ps, " << load * 1e15 << " fF, " << plan.centre_names[k]
                << ": model " << model_shift * 1e12 << " ps, ngspice " << spice_shift * 1e12 << " ps";
          arc.centre_of_bound = of_bound;
          arc.centre_at = where.str();
        }
      }
    }
    std::cout << "  " << cell.name << " " << arc_label(arc) << ": worst aged minus fresh at the cell centres "
              << std::setprecision(3) << arc.centre_of_bound << " of its bound (" << arc.centre_at << ")" << std::endl;
    if (arc.centre_of_bound >= result.worst_shift_between_points_of_bound) {
      result.worst_shift_between_points_of_bound = arc.centre_of_bound;
      result.worst_shift_between_points_at = arc_label(arc) + " " + arc.centre_at;
    }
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
      centre_figure(arc, group);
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

}  // namespace jiwear
