// Accuracy checks of the arc model against direct ngspice runs
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"

namespace jiwear {

// Mean BTI shift (V) of every transistor of a cell after its own stress mapping.
std::map<std::string, double> mean_shifts_v(const Kit& kit, const CellConfig& cell, const Subcircuit& subcircuit,
                                            double duty, double time_s);

// Settle time after the input ramp that the characterisation used at this load.
// Settle window after the input ramp at a load, from the model's settle table (settle_window)
double settle_time(const CellResult& cell, double load_f);

struct Bounds {
  double value_pct = 5.0;   // delay and slew against ngspice: the larger of these two
  double value_ps = 2.0;
  double shift_pct = 10.0;  // aged minus fresh against ngspice's: the larger of these two
  double shift_ps = 0.5;
};

// One quantity at one point: the model and ngspice, fresh and aged.
struct Comparison {
  std::string cell;
  std::string related;
  std::string output;
  std::string when;      // the state of a non-unate arc
  std::string quantity;  // cell_rise, rise_transition, cell_fall, fall_transition
  double slew_s;
  double load_f;
  std::string label;     // what was drawn or set, for the report
  double fresh_model_s, fresh_spice_s;
  double aged_model_s, aged_spice_s;
  double value_error_s, value_bound_s;  // worst of fresh and aged
  double shift_error_s, shift_bound_s;
  bool judged_shift = true;             // every row of the unseen-point and DF-and-time checks judges its shift
  bool pass;
};

// Judges one quantity. A check picks the worse of the fresh and the aged value.
Comparison compare_quantity(const std::string& quantity, double fresh_model, double fresh_spice, double aged_model,
                            double aged_spice, const Bounds& bounds);

// The four rows (delays and slews) of one arc at one point: the model, fresh and with the given transistor shifts,
// against ngspice's fresh and aged runs. Each row judges its value and its aged-minus-fresh change (compare_quantity).
std::vector<Comparison> point_rows(const CellResult& model, const ArcResult& arc, double slew_s, double load_f,
                                   const std::map<std::string, double>& model_shifts_v, const PointResult& fresh_spice,
                                   const PointResult& aged_spice, const std::string& label, const Bounds& bounds);

// A point on the ramp-end corner of an arc's switching group on one output edge: a slew at slew_fraction of the given
// slew interval, the group's shift at shift_fraction of the span of -v_f that this slew holds inside the load axis
// (from corner_shift_floor_v up to max_shift_v, because a corner at a smaller shift lies on the fresh table), and the load where the fresh margin v_f equals minus that shift, found by
// bisection to within corner_tolerance_v. The first state with knots of that edge gives the group and the margins.
// Where the arc has no switching group on the edge, or the slew holds no span, found is false and reason says why.
constexpr double corner_tolerance_v = 1e-4;
constexpr double corner_shift_floor_v = 0.010;
struct CornerPoint {
  bool found = false;
  double slew_s = 0.0, load_f = 0.0, shift_v = 0.0;
  std::size_t group = 0;
  std::string reason;
};
CornerPoint corner_point(const CellResult& model, const ArcResult& arc, std::size_t slew_interval, int edge,
                         double slew_fraction, double shift_fraction, double max_shift_v);

// The same at a given shift of the switching group, where a stress sets it; found is false where the slew's span of
// -v_f does not hold it, or the shift lies below corner_shift_floor_v.
CornerPoint corner_point_at(const CellResult& model, const ArcResult& arc, std::size_t slew_interval, int edge,
                            double slew_fraction, double shift_v);

// Draws points between grid points (the first in the last slew interval, the second in the last load interval) and
// per-transistor shifts uniform in [0, max_shift_v], and compares the model with ngspice there (point_rows). Two more
// points of each arc lie on the ramp-end corner of its switching group (corner_point), the first in the last slew
// interval on the falling edge, the second in the middle slew interval on the rising edge, each on the other edge
// where its own has no span; an arc with neither names itself on standard output and in the returned misses.
std::vector<Comparison> unseen_point_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                           const CellResult& model, const std::string& shifted_netlist,
                                           const std::string& logic_netlist, int points_per_arc, unsigned seed,
                                           double max_shift_v, const Bounds& bounds, const CharacteriseOptions& options,
                                           std::vector<std::string>* no_corner = nullptr);

// The second simulation of an arc's ramp-end knots and the two ends of its axes, each against a direct ngspice run:
// one placed knot of the switching group's output slew (the one nearest -40 mV in the last slew row that has one),
// fresh and with that group at the 80 mV step, whose delay and slew change of that edge must lie within
// knot_bound_s; and the middle of the last slew interval at the largest load and of the first at the smallest load,
// with every transistor at its own shift (device k at 10 mV plus 70 mV times the fractional part of k times the golden
// ratio), judged as unseen points are.
constexpr double knot_bound_s = 0.05e-12;

// The knot that knot_check runs: its switching response, its slew row and the knot. Refuses an arc without knots or
// without a placed knot inside its load axis.
struct CheckedKnot {
  const RampResponse* ramp;
  std::size_t row;
  RampKnot knot;
};
CheckedKnot knot_to_check(const CellResult& model, const ArcResult& arc);
std::vector<Comparison> knot_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                   const CellResult& model, const std::string& shifted_netlist,
                                   const std::string& logic_netlist, const ArcResult& arc, const Bounds& bounds,
                                   const CharacteriseOptions& options);

// One named arc at two points: ngspice with the reference's shifts against the model with jiwear's own shifts, for
// each duty. Every row judges its value and its aged-minus-fresh change (point_rows).
struct NamedArc {
  std::string related;
  std::string output;
  std::string when{};  // the state of a non-unate arc, as its Liberty when
};

// The model's timing group that a name gives. A non-unate arc needs its state's when, and a unate arc takes none. An
// arc or state that the model does not have is refused as a usage error (std::invalid_argument).
const ArcResult& find_arc(const CellResult& model, const NamedArc& named);

// A named arc from RELATED:OUTPUT or RELATED:OUTPUT:WHEN
NamedArc parse_named_arc(const std::string& text);

// The two points of the DF-and-time check: the largest slew and load, which is a grid point, and one point between grid
// points in the last interval of both axes, at fractions other than one half so that swapped interpolation weights
// show. The Monte Carlo runs at the first.
struct DutyTimePoint {
  double slew_s;
  double load_f;
  std::string name;  // follows the DF and time in the row's label; empty at the largest slew and load
};
constexpr double duty_time_slew_fraction = 0.35;  // of the last slew interval
constexpr double duty_time_load_fraction = 0.7;   // of the last load interval
constexpr const char* duty_time_between_name = "between grid points";
std::vector<DutyTimePoint> duty_time_points(const CellResult& model);

// Points on the ramp-end corner of an arc's switching group at the mean shift of each DF: in the middle of the last
// slew interval on the falling edge and of the middle slew interval on the rising edge, each on the other edge where
// its own has no such point, named "ramp-end corner at DF d, last slew interval" and so on. A DF whose shift has no
// corner in an interval gives no point there; what was not placed is added to missing.
std::vector<DutyTimePoint> duty_time_corner_points(const CellResult& model, const ArcResult& arc,
                                                   const std::map<double, std::vector<double>>& group_shifts_by_duty,
                                                   std::vector<std::string>& missing);

// "DF 0.5 after 1e+08 s" at the largest slew and load, "DF 0.5 after 1e+08 s, between grid points" between them.
// scripts/check_liberty_ageing.py matches these labels.
std::string duty_time_label(double duty, double time_s, const DutyTimePoint& point);

// ngspice's runs of one arc at one point: fresh, and aged with the reference's shifts at each DF.
struct DutyTimeRuns {
  DutyTimePoint point;
  PointResult fresh;
  std::map<double, PointResult> aged;
};

// The rows of one arc: at each point and DF, the model with jiwear's own transistor shifts at that DF against
// ngspice's runs. Runs whose DFs differ from the model's are refused.
std::vector<Comparison> duty_time_rows(const CellResult& model, const ArcResult& arc,
                                       const std::map<double, std::map<std::string, double>>& model_shifts_by_duty,
                                       const std::vector<DutyTimeRuns>& runs, double time_s, const Bounds& bounds);

// Refuses the rows of one arc when no ngspice shift is large enough for the percentage term to set its bound
// (10% of it above 0.5 ps), because the check would then hold every shift to the floor alone.
void check_duty_time_judged(const std::vector<Comparison>& rows, const Bounds& bounds);

// Reference shifts (V) by DF, read from the tables that scripts/reference_shifts.py table --json writes. Each table
// must be of this cell, its DF and the stress time, and name each transistor once; a DF given twice is refused.
using ReferenceShifts = std::map<double, std::map<std::string, double>>;
ReferenceShifts read_reference_shifts(const std::vector<std::pair<double, std::string>>& tables,
                                      const std::string& cell, double time_s);

// Refuses reference shifts whose transistors differ from the cell's, because ngspice would run an unlisted gate
// source at 0 V.
void check_reference_coverage(const Subcircuit& cell, const ReferenceShifts& references);

std::vector<Comparison> duty_time_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                        const CellResult& model, const std::string& shifted_netlist,
                                        const std::string& logic_netlist, const std::vector<NamedArc>& arcs,
                                        const std::map<double, std::map<std::string, double>>& reference_shifts_by_duty,
                                        double time_s, const Bounds& bounds, const CharacteriseOptions& options);

// Seed of one Monte Carlo arc, from a fixed base and the arc's name alone: splitmix64 of the base XOR the 64-bit
// FNV-1a hash of "cell:related:output", with ":when" after it for a state of a non-unate arc.
std::uint64_t fnv1a64(const std::string& text);
std::uint64_t splitmix64(std::uint64_t value);
std::uint64_t arc_seed(std::uint64_t base, const std::string& cell, const std::string& related,
                       const std::string& output, const std::string& when = "");

struct SeededArc {
  std::string cell;
  NamedArc arc;
  std::uint64_t seed;
};

// Refuses two arcs with one seed (the same arc named twice, or a hash collision), naming both.
void check_distinct_seeds(const std::vector<SeededArc>& arcs);

// Monte Carlo of one arc at its largest slew and load: every transistor's shift is an AT-B sample at its own duty
// plus a normal process deviation, applied through the gate sources. Sample sigma against the calculator's sigma.
struct SigmaComparison {
  std::string cell, related, output, when, quantity;
  double slew_s, load_f;
  double sample_mean_s, sample_sigma_s, sample_skew;
  double sample_sigma_se_s;  // standard error of the sample sigma, from the sample's own fourth moment
  double model_mean_s, model_sigma_s;
  double error_s, bound_s;
  bool floor_met;  // the model's sigma is at least the floor, so the 20% term governs
  bool pass;
};

// Bounds of the Monte Carlo check: 20% or 0.5 ps, the larger, and a delay sigma of the model of at least 2.5 ps, so
// that the 20% term governs and a halved or doubled sigma fails.
constexpr double monte_carlo_pct = 20.0;
constexpr double monte_carlo_floor_s = 0.5e-12;
constexpr double monte_carlo_sigma_floor_s = 2.5e-12;

// Sample sigma against the model's. A model sigma below sigma_floor_s fails (0 for none). The standard error of the
// sample sigma s follows the delta method, sqrt((m4 - m2^2) / n) / (2 s), with m2 and m4 the central moments.
SigmaComparison compare_sigma(const std::string& quantity, const std::vector<double>& samples_s, double model_mean_s,
                              double model_sigma_s, double percent, double floor_s, double sigma_floor_s);

std::vector<SigmaComparison> monte_carlo_check(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                               const CellResult& model, const std::string& shifted_netlist,
                                               const std::string& logic_netlist, const NamedArc& arc, int samples,
                                               std::uint64_t seed, double duty, double time_s,
                                               const CharacteriseOptions& options);

std::string comparison_csv_header();
std::string comparison_csv_row(const Comparison& row);

}  // namespace jiwear
