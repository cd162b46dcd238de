// Direct characterisation of cell arcs in ngspice
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/kit.hpp"
#include "jiwear/liberty_header.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/ramp_end.hpp"
#include "jiwear/spice.hpp"
#include "jiwear/stress.hpp"

namespace jiwear {

// A table indexed [slew][load].
using Table = std::vector<std::vector<double>>;

struct EdgeTables {
  Table delay_s;
  Table transition_s;
};

// Quantities of one arc point, in this order wherever an array of four is used.
enum Quantity { delay_rise = 0, transition_rise = 1, delay_fall = 2, transition_fall = 3 };
constexpr int quantity_count = 4;

// A transistor group: the parallel fingers of one device (one type, one gate net, one unordered pair of
// source and drain nets).
struct GroupInfo {
  std::string name;  // finger names joined by '+'
  DeviceType type;
  std::string gate;
  std::vector<std::string> devices;
  std::vector<double> weights;  // W times m of each finger
  std::string model;
  double length_nm;
  double width_nm;
  double vth_v;  // alpha-power Vth of the flavour at this size
};

// Response of one arc state to one group's shift x (V): q(x) = q0 + a x + b x^2, through the runs at 40 mV and 80 mV.
// A group on the related pin takes both runs at every grid point, because its response has a kink where the arc turns
// from ramp-dominated to load-dominated: a slope read from every other point missed there by up to the whole bound of
// the aged-minus-fresh check, and so did a curvature (nand3_2 B to Y rise_transition at 1.5 ns and 97 fF, 9.23 ps
// against ngspice's 8.37 ps at 40 mV). Other groups take both from the sensitivity grid, the slope written out on the
// full grid.
//
// Fingers of one group at unequal shifts x_i respond beyond the group's response at their width-weighted mean: by
// d v, where v is the sum over fingers of width share times (x_i - mean)^2. d comes from a run with the first finger
// alone at 80 mV, on the sensitivity grid, for a group of two or more fingers whose spread run moved the arc by
// 0.05 ps beyond its response at the corners and middle of that grid (sky130 nand3_2 A to Y falling at 1.5 ns and
// 34 fF: 48.6 ps with one finger at 80 mV against 53.1 ps with both at 40 mV).
struct Sensitivity {
  bool zero = false;  // the 80 mV shift moved no quantity by 0.05 ps at the middle and corner points
  std::array<Table, quantity_count> linear;     // full grid
  std::array<Table, quantity_count> quadratic;  // sensitivity grid, or the full grid where full_curvature is set
  std::array<Table, quantity_count> spread;     // sensitivity grid; empty where the fingers were not run apart
  bool full_curvature = false;  // a related-pin group run at both steps at every grid point
};

// Coupling of two groups on one gate net (an nMOS and a pMOS group that switch together): the joint runs at
// 40 mV and 80 mV give c in c x_first x_second, the part of their joint response that their own responses miss.
struct Coupling {
  std::size_t first;
  std::size_t second;
  std::array<Table, quantity_count> product;  // sensitivity grid
};

// Output edges in the order of a state's ramp-end tables
constexpr int edge_rise = 0, edge_fall = 1;

struct StateTables {
  std::map<std::string, bool> side;       // levels of the other inputs
  bool positive;                          // output follows the related pin
  std::array<Table, quantity_count> fresh;  // full grid
  std::array<Table, 2> ramp_end;          // fresh last slew crossing less the end of the input ramp, full grid
  std::vector<Sensitivity> groups;        // aligned with CellResult::groups
  std::vector<Coupling> couplings;
  std::vector<RampResponse> ramp;         // switching groups' delay and slew on ramp-end knots, in place of their tables
};

// Kinds of arc between one input and one output, by how their sensitising side states switch the output
enum class ArcKind {
  unate,      // every state has the same sense: one timing group, the slowest state at every point
  non_unate,  // states of both senses: one timing group a state, each with its own when and sense
};

struct ArcResult {
  std::string related;
  std::string output;
  std::string sense;     // positive_unate, negative_unate
  std::string when;      // Liberty condition of a non-unate arc's state, empty for a unate arc
  std::string sdf_cond;  // the same condition as SDF writes it
  std::vector<StateTables> states;
  EdgeTables rise;  // tables written to Liberty: the slowest state at every point
  EdgeTables fall;
  EdgeTables rise_sigma;  // their first-order sigma, empty where none is written
  EdgeTables fall_sigma;
  // worst aged-minus-fresh delay or slew error at the centre of every grid cell, every transistor at 30, 50 and 70 mV
  // and at one fixed vector of unequal shifts, over the larger of 10% and 0.5 ps
  double centre_of_bound = 0.0;
  std::string centre_at;
};

// An arc as messages and checks name it: "A->Y", or "S->Y when !A0&A1" for one state of a non-unate arc
std::string arc_label(const ArcResult& arc);
std::string arc_label(const std::string& related, const std::string& output, const std::string& when);

// The same as a run folder may name it: "A_Y", or "S_Y_nA0_A1"
std::string arc_folder(const ArcResult& arc);

// The side states of an arc's timing group, for simulate_arc_points
std::vector<std::map<std::string, bool>> sides_of(const ArcResult& arc);

// The kind of an arc from the senses of its side states. Refuses an arc without a state.
ArcKind arc_kind(const std::vector<bool>& state_positive);

// The states of each timing group of an arc, as indices into its states: all of a unate arc's in one group, one group
// a state for a non-unate arc
std::vector<std::vector<std::size_t>> timing_groups(const std::vector<bool>& state_positive);

// Liberty's when and SDF's COND of one side state: "!A0&A1" and "A0 == 1'b0 && A1 == 1'b1"
std::string when_of(const std::map<std::string, bool>& side);
std::string sdf_cond_of(const std::map<std::string, bool>& side);

// Transient accuracy: ngspice's maximum time step and truncation options
struct TimeStep {
  double max_step_s = 2.5e-12;
  double trtol = 7.0;
  double reltol = 1e-3;
  std::string method = "trap";
};

std::string describe(const TimeStep& step);


// One candidate setting against the reference step at the step points: the largest difference of any delay or slew
// and the ngspice transient iterations that it took.
struct StepTrial {
  TimeStep setting;
  double worst_s;
  std::string worst_at;
  long iterations;
};

// The trial with the fewest iterations whose worst difference is within bound_s; of equal costs the first. A worst
// difference that is not a number never passes, and no trial within bound is an error.
const StepTrial& cheapest_within(const std::vector<StepTrial>& trials, double bound_s);

struct PinCapacitance {
  double rise_f;
  double fall_f;
};

struct CellResult {
  std::string cell;
  std::string corner;
  double vdd;
  double ramp_per_slew = 0.0;  // full duration of the input ramp over the slew that Liberty states
  std::vector<double> slews_s;
  std::vector<double> loads_f;
  std::vector<std::size_t> sensitivity_slews;  // indices into slews_s
  std::vector<std::size_t> sensitivity_loads;  // indices into loads_f
  std::vector<GroupInfo> groups;
  std::vector<ArcResult> arcs;
  std::map<std::string, PinCapacitance> capacitance;
  std::map<std::string, std::string> functions;
  double worst_between_points_pct;  // interpolation against ngspice at the grid-cell centres, misses above 2 ps
  double worst_between_points_ps;
  double worst_between_points_of_bound = 0.0;  // largest error over the larger of 5% and 2 ps
  std::string worst_between_points_at;         // arc, quantity and point of that error
  double worst_shift_between_points_of_bound = 0.0;  // the worst centre figure of the cell's arcs
  std::string worst_shift_between_points_at;
  long transients;
  long iterations = 0;                       // ngspice transient iterations of the characterisation
  TimeStep time_step;                        // the setting of every fitted run and of the checks' runs
  std::vector<std::pair<double, double>> time_step_points;  // slew and load of the corners and centre of the grid
  std::vector<StepTrial> time_step_trials;
  std::vector<double> settle_loads_f;        // load search at the first slew point
  std::vector<double> settle_transitions_s;  // slowest output transition there
};

struct CharacteriseOptions {
  int workers = 2;
  std::string work_folder = "build/work";
  std::string deck_template = "decks/arc.sp";
  std::string models;  // model library that the decks load; empty for the corner's section-only library
  int grid_points = 7;
  int max_axis_points = 16;
  int refine_rounds = 4;
  double refine_pct = 3.0;   // target for linear interpolation between points, below the 5% or 2 ps of the checks
  double refine_ps = 1.5;
  double between_points_pct = 5.0;  // what must hold once refinement stops, the bound of the checks
  double between_points_ps = 2.0;
  double refine_shift_pct = 6.0;    // the same for the aged-minus-fresh change with every transistor at 80 mV
  double refine_shift_ps = 0.3;
  double shift_between_points_pct = 10.0;
  double shift_between_points_ps = 0.5;
  double min_load_f = 0.5e-15;
  double resolution_s = 0.05e-12;    // a shift's change below this, at every screen point, is no response
  double slope_points_s = 0.25e-12;  // related-pin change at 80 mV that earns a slope run at every grid point
  double cross_coupling_s = 0.25e-12;  // joint excess at 80 mV that earns a pair of one stage off one gate net its runs
  TimeStep time_step;                // runs of simulate_arc_points; characterise_cell chooses its own
  TimeStep search_step{20e-12};      // load search, which only places the end of the load axis
  TimeStep reference_step{1e-12};
  double step_bound_s = 0.1e-12;
  std::vector<TimeStep> step_candidates{{5e-12}, {4e-12}, {3e-12}, {3e-12, 1.0}, {2.5e-12}, {2e-12}};
};

// Settle window after the input ramp: 300 ps plus five times the output transition at the load, read linearly
// between the loads of the load search and held beyond them. A table of fewer than two loads is an error.
double settle_window(const std::vector<double>& loads_f, const std::vector<double>& transitions_s, double load_f);

// Threshold fractions from a kit header.
spice::Thresholds thresholds_of(const LibertyHeader& header);

// Bilinear interpolation on the table, as OpenSTA reads NLDM tables (extrapolation is refused).
double interpolate(const std::vector<double>& slews, const std::vector<double>& loads, const Table& table,
                   double slew, double load);

// Characterises a cell at a fresh corner: setup, one sweep of every input and assembly, in this process. The netlist must hold a VSH_<transistor> source at 0 V for every transistor; the logic comes from
// the unshifted netlist, because gate-series sources hide the gate nets.
CellResult characterise_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                             const std::string& netlist, const std::string& logic_netlist,
                             const std::string& device_fits, const CharacteriseOptions& options);

// The first phase of a cell: its grid, settle table and time step, with the fresh runs that placed them.
struct CellSetup {
  std::string cell;
  std::string corner;
  std::vector<std::string> arcs;  // sensitised arcs in run order, as "A->Y B=1 C=1"
  std::vector<double> slews_s;
  std::vector<double> loads_f;
  std::vector<double> settle_loads_f;
  std::vector<double> settle_transitions_s;
  TimeStep time_step;
  std::vector<std::pair<double, double>> time_step_points;
  std::vector<StepTrial> time_step_trials;
  double worst_between_points_pct = 0.0;
  double worst_between_points_ps = 0.0;
  double worst_between_points_of_bound = 0.0;
  std::string worst_between_points_at;
  long transients = 0;
  long iterations = 0;
  nlohmann::json runs;  // rows of arc, slew, load, shift set and the measured values
};

// The second phase: screens and sensitivity runs of the arcs of some related pins, on the setup's grid.
struct CellSweep {
  std::string cell;
  std::string corner;
  std::vector<std::string> related;
  long transients = 0;
  long iterations = 0;
  nlohmann::json runs;
};

CellSetup setup_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const std::string& netlist,
                     const std::string& logic_netlist, const CharacteriseOptions& options);
CellSweep sweep_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell, const std::string& netlist,
                     const std::string& logic_netlist, const std::string& device_fits, const CellSetup& setup,
                     const std::vector<std::string>& related_pins, const CharacteriseOptions& options);

// The arc model from a setup and sweeps that cover every related pin once. The screen decisions are made again from
// the runs, the same way the sweeps made them.
CellResult assemble_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                         const std::string& netlist, const std::string& logic_netlist, const std::string& device_fits,
                         const CellSetup& setup, const std::vector<CellSweep>& sweeps,
                         const CharacteriseOptions& options);

nlohmann::json to_json(const CellSetup& setup);
CellSetup cell_setup_from_json(const nlohmann::json& json);
nlohmann::json to_json(const CellSweep& sweep);
CellSweep cell_sweep_from_json(const nlohmann::json& json);

// Output transition of every sensitised arc and edge of a cell at one input slew and the smallest load, at the
// reference time step, for the search and the check of the kit's slew axis.
struct ArcTransition {
  std::string arc;
  bool rising;
  double transition_s;
};
std::vector<ArcTransition> smallest_load_transitions(const Kit& kit, const CornerConfig& corner,
                                                     const CellConfig& cell, const std::string& netlist,
                                                     const std::string& logic_netlist, double slew_s,
                                                     const CharacteriseOptions& options, const std::string& stage);

// Refuses a grid whose interpolation misses ngspice between points by more than the larger of between_points_pct
// and between_points_ps, which can happen when refinement stops at its cap of rounds or points. The aged-minus-fresh
// figure is only refused when it is not a number: with every transistor at 80 mV it has kinks along the line where
// the output transition equals the input slew, which no grid of the cap's size follows within 10% or 0.5 ps, so the
// unseen-point, DF-and-time and Liberty-ageing checks judge the aged tables.
void check_between_points(const CellResult& cell, const CharacteriseOptions& options);

// The axis with the midpoints of the missed intervals added, the interval that missed its target by the largest
// factor first, until the axis holds max_points. Misses map an interval's index to that factor.
std::vector<double> split_worst_intervals(const std::vector<double>& axis, const std::map<std::size_t, double>& misses,
                                          int max_points);

// Output transition against load at one slew, for one arc and edge.
struct LoadCurve {
  std::string name;
  std::vector<double> loads_f;
  std::vector<double> transitions_s;
};

// Smallest load at which any curve's transition reaches max_slew_s, by linear interpolation between the searched
// loads. A curve that never reaches it is an error.
double smallest_load_reaching(const std::vector<LoadCurve>& curves, double max_slew_s);

// Coefficients (a, b) of q(x) = a x + b x^2 through (step, first) and (2 step, second).
std::pair<double, double> quadratic_through(double first, double second, double step);

// Least-squares c of excess = c x^2 over the joint runs at x = step and 2 step.
double coupling_through(double first_excess, double second_excess, double step);

// Groups of a cell, with each flavour's Vth from a `jiwear devices` file.
std::vector<GroupInfo> transistor_groups(const Subcircuit& cell, const std::string& device_fits);

// Switching groups of one edge of an arc state: the groups on the related pin that drive the output net itself,
// through the nets that the output reaches over source and drain without crossing a supply, and that the input edge
// turns on towards the output's new rail (an nMOS group for a falling output from a rising input, a pMOS group for a
// rising output from a falling input). A positive-unate edge has none, because the input edge then reaches the output
// through an inner stage (buf_8, mux2i_1 S to Y when A0&!A1). Indices into groups, which must be the subcircuit's.
std::vector<std::size_t> switching_groups(const Subcircuit& cell, const Supplies& supplies,
                                          const std::vector<GroupInfo>& groups, const std::string& related,
                                          const std::string& output, bool output_rising, bool input_rising);

// A state's fresh ramp-end margin v_f (V of the ramp) of one edge at a slew and load, read bilinearly from its
// ramp-end table. A state without that table, or a point outside the axes, is refused.
double fresh_margin_v(const CellResult& cell, const StateTables& state, int edge, double slew_s, double load_f);

// Width-weighted mean shift of each group. Refuses a group shift of Vdd - Vth or more.
std::vector<double> group_shifts(const CellResult& cell, const std::map<std::string, double>& device_shifts_v);

using ArcValues = std::array<double, quantity_count>;

// The arc model at a slew and load with the given group shifts: the slowest side state, quantity by quantity.
// A slew or load outside the axes is refused. Without spreads every group's fingers are taken at its mean shift.
ArcValues evaluate_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                       const std::vector<double>& group_shifts_v);
ArcValues evaluate_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                       const std::vector<double>& group_shifts_v, const std::vector<double>& group_spreads_v2);

// Spread of each group's finger shifts (V^2): the sum over fingers of width share times (x_i - mean)^2.
std::vector<double> group_spreads(const CellResult& cell, const std::map<std::string, double>& device_shifts_v);

// Process threshold sigma of every transistor (section 3.2 of the paper on timing analysis with process corners and
// BTI variability).
constexpr double process_sigma_v = 0.010;

// First-order sigma of each quantity of the slowest state: the sum over transistors of (dq/dV_i)^2 sigma_i^2, where a
// transistor's derivative is its group's derivative times its width share. device_sigmas_v holds each transistor's
// total threshold sigma, sqrt(sigma_b^2 + sigma_p^2).
ArcValues sigma_arc(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                    const std::vector<double>& group_shifts_v, const std::map<std::string, double>& device_sigmas_v);

// Each group's fingers as (threshold sigma, width share), resolved once from each transistor's sigma. Refuses a
// transistor without a sigma, a sigma for an unknown transistor and a sigma that is negative or not finite.
using FingerSigmas = std::vector<std::vector<std::pair<double, double>>>;
FingerSigmas finger_sigmas(const CellResult& cell, const std::map<std::string, double>& device_sigmas_v);

// The worst value of each quantity, as evaluate_arc gives it, and its first-order sigma, as sigma_arc gives it, from
// one pass over the states.
struct ArcSigmaValues {
  ArcValues values;
  ArcValues sigma;
};
ArcSigmaValues evaluate_arc_sigma(const CellResult& cell, const ArcResult& arc, double slew_s, double load_f,
                                  const std::vector<double>& group_shifts_v, const FingerSigmas& fingers);

// Refuses a model whose tables do not fit its axes, or whose couplings name missing groups.
void check_model(const CellResult& cell);

// Liberty tables of every arc at the given group shifts, evaluated at the grid points, with their sigma tables when
// device sigmas are given.
void set_liberty_tables(CellResult& cell, const std::vector<double>& group_shifts_v,
                        const std::map<std::string, double>& device_sigmas_v = {});

struct ArcPoint {
  double slew_s;
  double load_f;
  std::map<std::string, double> shifts_v;  // set by alter on the netlist's VSH_<transistor> sources
};

struct PointResult {
  double delay_rise_s, transition_rise_s;  // output rising
  double delay_fall_s, transition_fall_s;  // output falling
  double charge_rise_c, charge_fall_c;     // into the related pin
};

// Direct ngspice runs of one arc at the given points, each with its own gate shifts, in one deck. Sides, when given,
// are the side states to run (a model arc's states); a side that does not sensitise the arc is refused.
std::vector<PointResult> simulate_arc_points(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                             const std::string& netlist, const std::string& logic_netlist,
                                             const std::string& related, const std::string& output,
                                             const std::vector<ArcPoint>& points, double settle_s,
                                             const CharacteriseOptions& options, const std::string& stage,
                                             const std::vector<std::map<std::string, bool>>& sides = {});

// The slowest of the side states that sensitise an arc, quantity by quantity. Charges are the first state's.
PointResult slowest_state(const std::vector<PointResult>& states);

// The same point at two maximum time steps: delay and slew must agree within bound_s.
struct StepVerdict {
  double largest_s;      // largest difference of the four quantities
  std::string quantity;  // where it is
  bool pass;
  std::size_t point = 0;  // index of the point, for worst_step
};
StepVerdict judge_step(const PointResult& coarse, const PointResult& fine, double bound_s);

// The point whose delay or slew differs most between the two runs of the same points, of equal differences the
// first. Lists of unequal length or no point are an error.
StepVerdict worst_step(const std::vector<PointResult>& coarse, const std::vector<PointResult>& fine, double bound_s);

nlohmann::json to_json(const CellResult& result);
CellResult cell_result_from_json(const nlohmann::json& json);

}  // namespace jiwear
