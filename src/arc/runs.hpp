// Shared internals of the characterisation phases, private to src/arc
#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <functional>
#include <limits>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/characterise.hpp"

namespace jiwear::detail {

// Output edges of a run: the rising output, the falling one or both. Each edge is its own transient.
inline constexpr unsigned rise_edge = 1u, fall_edge = 2u, both_edges = 3u;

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

inline constexpr double not_measured = std::numeric_limits<double>::quiet_NaN();

struct Measured {
  double delay_rise = not_measured, transition_rise = not_measured;  // output rising
  double delay_fall = not_measured, transition_fall = not_measured;  // output falling
  double charge_rise = not_measured, charge_fall = not_measured;     // into the related pin, input rising and falling
  double ramp_end_rise = not_measured, ramp_end_fall = not_measured;  // last slew crossing less the end of the ramp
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

std::string number(double value);
std::string lower(std::string text);
std::vector<double> log_spaced(double low, double high, int count);

// Finds every side state that lets the related pin switch the output.
std::vector<ArcSetup> sensitised_arcs(const Subcircuit& subcircuit, const Supplies& supplies, const CellConfig& cell);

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

// One transient: one input edge of one arc at one point, from its DC state until the output has settled
struct Run {
  std::size_t arc;
  Point point;
  bool output_rising;
  double stop;
};

std::string deck_for(const CellContext& context, const std::vector<ArcSetup>& arcs, const std::vector<Run>& runs,
                     const TimeStep& step);

// Transient iterations that a deck's closing rusage printed
long iterations_of(const std::string& log_path);

// Simulates every edge of every point of every arc, spreading them over the workers, and keeps what was there.
void simulate(CellContext& context, const std::vector<ArcSetup>& arcs, const std::vector<std::vector<Point>>& points,
              const SettleRule& settle_of, const std::string& stage, Results& results, const TimeStep& step);

SettleRule settle_rule(const std::vector<double>& loads, const std::vector<double>& transitions);

struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
};

Table table_of(const Grid& grid, const std::map<std::pair<std::size_t, Point>, Measured>& results,
               const std::vector<std::size_t>& arc_states, double Measured::*field, bool take_max,
               std::size_t set = 0);

std::size_t interval_of(const std::vector<double>& axis, double value);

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
                 const std::string& logic_netlist, const CharacteriseOptions& options);

CellContext context_of(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const Prepared& prepared,
                       const std::string& netlist, const CharacteriseOptions& options);

std::string label_of(const ArcSetup& arc);
std::vector<std::string> labels_of(const std::vector<ArcSetup>& arcs);

// Measured edges as rows of arc, slew, load, shift set and the eight measured values, a value not measured as null
nlohmann::json runs_json(const Results& results, bool shifted_only);

void add_runs(const nlohmann::json& rows, std::size_t arc_count, std::size_t set_count, const std::string& source,
              Results& results);

inline constexpr double shift_steps[2] = {0.04, 0.08};
inline constexpr double Measured::*measured_fields[quantity_count] = {
    &Measured::delay_rise, &Measured::transition_rise, &Measured::delay_fall, &Measured::transition_fall};
inline constexpr unsigned edge_of_quantity[quantity_count] = {rise_edge, rise_edge, fall_edge, fall_edge};

// Shift sets and points of the sweeps on a cell's grid: one set a group and step (its fingers at 40 mV or 80 mV,
// every other device at 0 V) and one a pair of an nMOS and a pMOS group on one gate net and step
struct SweepPlan {
  Grid grid;
  std::size_t first_centre_set = 0;       // every transistor at 30, 50 and 70 mV, then the unequal vector
  std::vector<std::string> centre_names;  // one a centre set, for messages
  std::vector<std::size_t> sub_slews, sub_loads;  // sensitivity grid: every other point of each axis and the last
  std::vector<std::pair<std::size_t, std::size_t>> pairs;  // on one gate net first, then the other pairs of a stage
  std::size_t gate_pairs = 0;                              // pairs of an nMOS and a pMOS group on one gate net
  std::size_t first_cross_set = 0;
  std::vector<std::pair<std::size_t, std::size_t>> screen;  // middle and corner points
  std::vector<std::map<std::string, double>> shift_sets;
  std::size_t first_pair_set = 0;
  std::map<std::size_t, std::size_t> spread_sets;  // group of two or more fingers: its first finger alone at 80 mV
  std::vector<std::pair<std::size_t, std::size_t>> spread_screen;  // corners and middle of the sensitivity grid

  std::size_t set_of(std::size_t group, int step) const { return 1 + 2 * group + step; }
  std::size_t pair_set_of(std::size_t pair, int step) const {
    return pair < gate_pairs ? first_pair_set + 2 * pair + step : first_cross_set + 2 * (pair - gate_pairs) + step;
  }
  bool on_sensitivity_grid(std::size_t i, std::size_t j) const {
    return std::binary_search(sub_slews.begin(), sub_slews.end(), i) &&
           std::binary_search(sub_loads.begin(), sub_loads.end(), j);
  }
};

SweepPlan plan_of(const std::vector<double>& slews, const std::vector<double>& loads,
                  const std::vector<GroupInfo>& groups, const Subcircuit& logic, const Supplies& supplies);

// Stage of each group: the nets that its fingers' sources and drains reach over other sources and drains without
// crossing a supply, numbered by their first group
std::vector<std::size_t> group_stages(const std::vector<GroupInfo>& groups, const Subcircuit& logic,
                                      const Supplies& supplies);

// Width-weighted mean and spread, sum of share times (x - mean)^2, of a group's fingers when its first finger alone
// is at the larger step
std::pair<double, double> spread_run_shifts(const GroupInfo& group);

// A quantity's change from the fresh run to a shifted run at one point
double change(const Results& results, std::size_t arc, double slew, double load, std::size_t set, int q);

// A quantity's change in a spread run beyond what the group's response gives at the run's mean shift, on the
// sensitivity grid
double spread_excess(const Results& results, std::size_t arc, double slew, double load, const SweepPlan& plan,
                     const GroupInfo& group, std::size_t g, int q);

using EdgeMask = std::vector<std::vector<unsigned>>;  // [arc][group or pair]

EdgeMask active_groups(const SweepPlan& plan, const Results& results, const std::vector<bool>& chosen,
                       std::size_t group_count, const CharacteriseOptions& options);

EdgeMask coupled_pairs(const SweepPlan& plan, const Results& results, const std::vector<bool>& chosen,
                       const EdgeMask& active, const CharacteriseOptions& options);

// A group on the related pin has a kink in its response where the arc turns from ramp-dominated to load-dominated,
// so it takes 40 mV and 80 mV at every grid point on each edge where its 80 mV change reaches slope_points_s somewhere
// on the sensitivity grid. Below that, a slope read between points cannot miss by more than a fraction of the
// aged-minus-fresh bound.
EdgeMask slope_groups(const SweepPlan& plan, const Results& results, const std::vector<ArcSetup>& arcs,
                      const std::vector<bool>& chosen, const std::vector<GroupInfo>& groups, const EdgeMask& active,
                      const CharacteriseOptions& options);

// Edges on which unequal fingers move an active group's arc by the resolution, at some spread screen point, beyond
// what the group's response gives at their mean shift
EdgeMask spread_groups(const SweepPlan& plan, const Results& results, const std::vector<bool>& chosen,
                       const std::vector<GroupInfo>& groups, const EdgeMask& active, const CharacteriseOptions& options);

std::vector<bool> arcs_of_pins(const std::vector<ArcSetup>& arcs, const CellConfig& cell,
                               const std::vector<std::string>& pins);

void check_setup(const CellSetup& setup, const CellConfig& cell, const CornerConfig& corner,
                 const std::vector<ArcSetup>& arcs);


// Shifts of the stored between-points figure: every transistor at each of these, then one fixed vector of unequal
// shifts, device k of the groups in order at 10 mV plus 70 mV times the fractional part of k times the golden ratio
inline constexpr double centre_shifts_v[] = {0.03, 0.05, 0.07};
std::map<std::string, double> unequal_centre_shifts(const std::vector<GroupInfo>& groups);

// The centre of every grid cell
std::vector<std::pair<double, double>> cell_centres(const Grid& grid);

// Switching groups of each arc and edge (switching_groups) that respond on that edge
EdgeMask switching_mask(const std::vector<ArcSetup>& arcs, const std::vector<bool>& chosen,
                        const std::vector<GroupInfo>& groups, const Subcircuit& logic, const Supplies& supplies,
                        const EdgeMask& active);

// A mask with the switching groups' edges added, because a switching group takes both steps at every grid point
EdgeMask with_switching(EdgeMask mask, const EdgeMask& switching);

// Fresh ramp-end margins of one arc and edge on the grid [row][load], in volts of the ramp
std::vector<std::vector<double>> grid_margins(const Results& results, const Grid& grid, std::size_t arc,
                                              unsigned edge, double vdd, double ramp_per_slew);

}  // namespace jiwear::detail
