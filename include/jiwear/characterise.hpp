// Direct characterisation of cell arcs in ngspice
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/kit.hpp"
#include "jiwear/liberty_header.hpp"
#include "jiwear/spice.hpp"

namespace jiwear {

// A table indexed [slew][load].
using Table = std::vector<std::vector<double>>;

struct EdgeTables {
  Table delay_s;
  Table transition_s;
};

struct ArcResult {
  std::string related;
  std::string output;
  std::string sense;                       // positive_unate, negative_unate
  std::map<std::string, bool> side_state;  // levels of the other inputs
  EdgeTables rise;                         // output rising
  EdgeTables fall;                         // output falling
};

struct PinCapacitance {
  double rise_f;
  double fall_f;
};

struct CellResult {
  std::string cell;
  std::string corner;
  std::vector<double> slews_s;
  std::vector<double> loads_f;
  std::vector<ArcResult> arcs;
  std::map<std::string, PinCapacitance> capacitance;
  std::map<std::string, std::string> functions;
  std::map<std::string, double> shifts_v;  // per transistor, aged corners
  double worst_between_points_pct;          // interpolation against ngspice between grid points
  double worst_between_points_ps;
  long transients;
  std::vector<double> settle_loads_f;        // load search at the first slew point
  std::vector<double> settle_transitions_s;  // slowest output transition there
};

struct CharacteriseOptions {
  int workers = 2;
  std::string work_folder = "build/work";
  std::string deck_template = "decks/arc.sp";
  int grid_points = 7;
  int max_axis_points = 12;
  int refine_rounds = 3;
  double refine_pct = 2.0;   // target for linear interpolation between points
  double refine_ps = 1.0;
  double min_load_f = 0.5e-15;
};

// Threshold fractions from a kit header.
spice::Thresholds thresholds_of(const LibertyHeader& header);

// Bilinear interpolation on the table, as OpenSTA reads NLDM tables (extrapolation is refused).
double interpolate(const std::vector<double>& slews, const std::vector<double>& loads, const Table& table,
                   double slew, double load);

// Fresh corner: finds the load axis and refines both axes. Aged corner: takes the axes of the fresh result given.
// The logic comes from the unshifted netlist, because gate-series sources hide the gate nets.
CellResult characterise_cell(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                             const std::string& netlist, const std::string& logic_netlist, const std::map<std::string, double>& shifts_v,
                             const CellResult* fresh_axes, const CharacteriseOptions& options);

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

// Direct ngspice runs of one arc at the given points, each with its own gate shifts, in one deck.
std::vector<PointResult> simulate_arc_points(const Kit& kit, const CornerConfig& corner, const CellConfig& cell,
                                             const std::string& netlist, const std::string& logic_netlist,
                                             const std::string& related, const std::string& output,
                                             const std::vector<ArcPoint>& points, double settle_s,
                                             const CharacteriseOptions& options, const std::string& stage);

nlohmann::json to_json(const CellResult& result);
CellResult cell_result_from_json(const nlohmann::json& json);

}  // namespace jiwear
