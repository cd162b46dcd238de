// Device sweeps and the alpha-power fit
#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"

namespace jiwear {

// Fit region: the points whose current lies between this fraction of the reference current and the reference
// current itself. The reference is the zero-shift current at |Vgs| = Vdd and |Vds| = Vdd. The region is set by
// current rather than by voltage, so it moves with the series source and the fitted Vth moves by the source's value.
constexpr double kFitFraction = 0.1;

// Series gate source values of the sweep, in volts
const std::vector<double>& device_shifts();

// The shift slope must be 1 within this relative bound
constexpr double kShiftSlopeBound = 0.02;

struct AlphaPowerFit {
  double vth_v = 0.0;
  double alpha = 0.0;
  double k_a_per_v_alpha = 0.0;  // for W/L = 1
  double rms_relative = 0.0;     // rms of (model - id) / id over the fit region
  int points = 0;                // in the fit region
};

struct CurrentBand {
  double low_a;
  double high_a;
};

// Fits Id = K (W/L) (Vgs - Vth)^alpha by Levenberg-Marquardt over the points whose current lies in the band.
// vgs must rise strictly and id holds current magnitudes. The curve must start below the band and reach its top.
AlphaPowerFit fit_alpha_power(const std::vector<double>& vgs, const std::vector<double>& id, double w_over_l,
                              const CurrentBand& band, int max_evaluations = 400);

// Same, with the region from fit_fraction times the current at the last point up to that current.
AlphaPowerFit fit_alpha_power(const std::vector<double>& vgs, const std::vector<double>& id, double w_over_l,
                              double fit_fraction, int max_evaluations = 400);

// Least-squares slope of Vth against the series source value
double shift_slope(const std::map<double, double>& vth_by_shift);

struct DeviceSize {
  std::string model;
  DeviceType type;
  double length_nm;
  double width_nm;
  std::vector<std::string> cells;  // cells that use this flavour at this size
};

// Flavours and sizes of the kit's configured cells, from their extracted netlists
std::vector<DeviceSize> device_sizes(const Kit& kit);

// One gate sweep: |Vgs| rising, |Id| at each point
struct GateSweep {
  std::vector<double> vgs_v;
  std::vector<double> id_a;
};

struct DeviceSweeps {
  std::string folder;
  std::map<double, GateSweep> saturation;  // |Vds| = Vdd, by series source value
  std::map<double, GateSweep> half_drain;  // |Vds| = Vdd / 2
};

// Run folder and netlist name of a size, e.g. sky130_fd_pr__nfet_01v8_w650_l150
std::string device_name(const DeviceSize& size);

// Writes the size as a one-transistor subcircuit in the kit's units and syntax to <folder>/<name>.spice, reads it
// back with read_subcircuit and passes it through write_shifted_netlist at 0 V to <folder>/<name>.shifted.spice.
// Returns the path of the shifted netlist, which the device deck includes.
std::string write_device_netlist(const Kit& kit, const DeviceSize& size, const std::string& folder);

// The deck sets the shift by altering the writer's own source in the netlist, so the shift slope checks its sign. Models
// is the section-only library that the deck loads.
std::string device_deck(const Kit& kit, const CornerConfig& corner, const DeviceSize& size, const std::string& models,
                        const std::string& netlist);

// Reads the raw files of one finished run folder. Every error names the folder's deck and log.
DeviceSweeps read_device_sweeps(const std::string& folder, const CornerConfig& corner, const DeviceSize& size);

// One deck a flavour and size, each in its own folder under work_folder, on the given shifted netlists
std::vector<DeviceSweeps> run_device_sweeps(const Kit& kit, const CornerConfig& corner,
                                            const std::vector<DeviceSize>& sizes,
                                            const std::vector<std::string>& netlists, const std::string& work_folder,
                                            int workers);

// Same, on netlists written by write_device_netlist into work_folder/netlists
std::vector<DeviceSweeps> run_device_sweeps(const Kit& kit, const CornerConfig& corner,
                                            const std::vector<DeviceSize>& sizes, const std::string& work_folder,
                                            int workers);

struct FlavourFit {
  std::string model;
  DeviceType type;
  double length_nm;
  double width_nm;
  std::vector<std::string> cells;
  AlphaPowerFit fit;         // zero shift, |Vds| = Vdd
  AlphaPowerFit half_drain;  // zero shift, |Vds| = Vdd / 2, region from its own current at |Vgs| = Vdd
  std::map<double, double> vth_by_shift;
  double shift_slope;
  std::string folder;
};

FlavourFit fit_flavour(const DeviceSize& size, const DeviceSweeps& sweeps, double vdd);

// Throws when the slope misses 1 by more than kShiftSlopeBound
void check_shift_slope(const FlavourFit& fit);

std::vector<FlavourFit> fit_flavours(const Kit& kit, const CornerConfig& corner, const std::string& work_folder,
                                     int workers);

nlohmann::json to_json(const AlphaPowerFit& fit);
nlohmann::json to_json(const Kit& kit, const CornerConfig& corner, const std::vector<FlavourFit>& fits);

}  // namespace jiwear
