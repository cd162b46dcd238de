// Sweep phase of a characterisation: screens, sensitivities, spreads and slopes of a set of related pins
#include "jiwear/characterise.hpp"

#include "runs.hpp"

namespace jiwear {

using namespace detail;

namespace {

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
  const EdgeMask& switching;
  double vdd;
  double ramp_per_slew;
  const Grid& grid = plan.grid;
  const CharacteriseOptions& options = context.options;

  std::pair<EdgeMask, EdgeMask> screen_groups();
  void run_sensitivities(const EdgeMask& active, const EdgeMask& coupled);
  EdgeMask screen_spreads(const EdgeMask& active);
  void run_slopes(const EdgeMask& active, const EdgeMask& spread);
  void run_knots();
  void run_centres();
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
  EdgeMask full_slope = with_switching(slope_groups(plan, results, arcs, chosen, groups, active, options), switching);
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

// Ramp-end knots: each switching group fresh and at both steps at the knot loads of every slew row, on its own edge
void SweepState::run_knots() {
  std::vector<std::vector<Point>> wanted(arcs.size());
  for (std::size_t a = 0; a < arcs.size(); ++a)
    for (unsigned edge : {rise_edge, fall_edge}) {
      std::vector<std::size_t> switching_here;
      for (std::size_t g = 0; g < groups.size(); ++g)
        if (switching[a][g] & edge) switching_here.push_back(g);
      if (switching_here.empty()) continue;
      auto knots = place_knots(grid.loads, grid_margins(results, grid, a, edge, vdd, ramp_per_slew));
      for (std::size_t i = 0; i < grid.slews.size(); ++i)
        for (const auto& knot : knots[i]) {
          wanted[a].push_back({grid.slews[i], knot.load_f, 0, edge});
          for (std::size_t g : switching_here)
            for (int step_index = 0; step_index < 2; ++step_index)
              wanted[a].push_back({grid.slews[i], knot.load_f, plan.set_of(g, step_index), edge});
        }
    }
  run(wanted, "knots");
}

// The stored figure's runs: every grid-cell centre at each centre shift set, both edges
void SweepState::run_centres() {
  std::vector<std::vector<Point>> wanted(arcs.size());
  for (std::size_t a = 0; a < arcs.size(); ++a) {
    if (!chosen[a]) continue;
    for (const auto& [slew, load] : cell_centres(grid))
      for (std::size_t k = 0; k < plan.centre_names.size(); ++k)
        wanted[a].push_back({slew, load, plan.first_centre_set + k});
  }
  run(wanted, "centres");
}

}  // namespace

CellSweep sweep_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const std::string& netlist,
                     const std::string& logic_netlist, const std::string& device_fits, const CellSetup& setup,
                     const std::vector<std::string>& related_pins, const CharacteriseOptions& options) {
  Prepared prepared = prepare(kit, corner, cell, netlist, logic_netlist, options);
  const std::vector<ArcSetup>& arcs = prepared.arcs;
  check_setup(setup, cell, corner, arcs);
  std::vector<GroupInfo> groups = transistor_groups(prepared.logic, device_fits);
  SweepPlan plan = plan_of(setup.slews_s, setup.loads_f, groups, prepared.logic, kit.supplies);
  CellContext context = context_of(kit, corner, cell, prepared, netlist, options);
  context.shift_sets = plan.shift_sets;
  long transients_before = spice::transient_count();
  std::vector<bool> chosen = arcs_of_pins(arcs, cell, related_pins);
  Results results;
  add_runs(setup.runs, arcs.size(), plan.shift_sets.size(), "setup of " + cell.name, results);
  SettleRule settle = settle_rule(setup.settle_loads_f, setup.settle_transitions_s);
  std::string label;
  for (const auto& pin : related_pins) label += pin + "_";

  EdgeMask switching;
  SweepState steps{context, arcs,    chosen,    groups,        plan, settle, label, setup.time_step,
                   results, switching, corner.vdd, prepared.ramp_per_slew};
  auto [active, coupled] = steps.screen_groups();
  switching = switching_mask(arcs, chosen, groups, prepared.logic, kit.supplies, active);
  steps.run_sensitivities(active, coupled);
  EdgeMask spread = steps.screen_spreads(active);
  steps.run_slopes(active, spread);
  steps.run_knots();
  steps.run_centres();

  // every run that the setup does not hold, the knots' fresh runs included
  Results setup_runs;
  add_runs(setup.runs, arcs.size(), plan.shift_sets.size(), "setup of " + cell.name, setup_runs);
  for (const auto& [key, measured] : setup_runs) results.erase(key);

  CellSweep sweep;
  sweep.cell = cell.name;
  sweep.corner = corner.name;
  sweep.related = related_pins;
  sweep.runs = runs_json(results, false);
  sweep.transients = spice::transient_count() - transients_before;
  sweep.iterations = context.iterations;
  return sweep;
}

}  // namespace jiwear
