// Device sweeps in ngspice
#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "jiwear/device.hpp"
#include "jiwear/shifted.hpp"
#include "jiwear/spice.hpp"

namespace fs = std::filesystem;

namespace jiwear {

namespace {

constexpr double kGateStep = 0.005;

// The gate sweep runs this far past Vdd, so that a curve shifted by the largest positive source value still
// reaches the reference current at which the fit region ends.
constexpr double kGateHeadroom = 0.1;

// Bias read back from a raw file must match the deck's own to this
constexpr double kBiasTolerance = 1e-6;

// A device read back from its own netlist must keep W and L to this, the grouping step of device_sizes
constexpr double kSizeTolerance = 1e-3;

// One-transistor subcircuit that the deck places as XDUT
const std::string kDeviceCell = "jiwear_device";
const std::string kDeviceName = "X0";

std::string text(double value) {
  std::ostringstream out;
  out << std::setprecision(10) << value;
  return out.str();
}

std::string size_text(const DeviceSize& size) {
  return size.model + " W " + text(size.width_nm) + " nm L " + text(size.length_nm) + " nm";
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// Names that the shifted-netlist writer gives the gate-series source and the inner gate of a transistor
std::string series_source(const std::string& transistor) { return lower("VSH_" + transistor); }
std::string inner_gate(const std::string& transistor) { return lower("sh_" + transistor); }
std::string inner_column() { return "v(xdut." + inner_gate(kDeviceName) + ")"; }

std::string type_text(DeviceType type) { return type == DeviceType::nmos ? "nMOS" : "pMOS"; }

std::string where(const std::string& folder) {
  return "deck " + (fs::path(folder) / "deck.sp").string() + ", log " + (fs::path(folder) / "deck.log").string();
}

std::vector<double> drain_biases(const CornerConfig& corner, DeviceType type) {
  if (type == DeviceType::nmos) return {corner.vdd, corner.vdd / 2};
  return {0.0, corner.vdd / 2};
}

std::string sweep_file(double shift, double drain) { return "sweep_" + text(shift) + "_" + text(drain) + ".raw"; }

std::string join(const std::vector<double>& values) {
  std::string out;
  for (double value : values) out += (out.empty() ? "" : " ") + text(value);
  return out;
}

std::string length_text(double nm, LengthUnit unit) {
  return unit == LengthUnit::micrometre ? text(nm / 1000) : text(nm / 1000) + "u";
}

GateSweep read_sweep(const std::string& path, const CornerConfig& corner, DeviceType type, double shift, double drain) {
  spice::Waveform wave = spice::read_raw(path);
  const std::vector<double>& gate = wave.column("v(g)");
  const std::vector<double>& inner = wave.column(inner_column());
  const std::vector<double>& drain_node = wave.column("v(d)");
  const std::vector<double>& current = wave.column("i(vd)");

  // the sources must hold the values that the loop set
  GateSweep sweep;
  for (std::size_t i = 0; i < wave.time.size(); ++i) {
    if (std::fabs(wave.time[i] - gate[i]) > kBiasTolerance)
      throw std::runtime_error("scale and v(g) differ at point " + std::to_string(i));

    // Compare magnitudes only. The sign of the source is judged by the shift slope, so that a writer with the
    // wrong sense fails there and not here.
    if (std::fabs(std::fabs(inner[i] - gate[i]) - std::fabs(shift)) > kBiasTolerance)
      throw std::runtime_error(inner_column() + " - v(g) is " + text(inner[i] - gate[i]) + " V at point " +
                               std::to_string(i) + ", but the series source was set to " + text(shift) + " V");
    if (std::fabs(drain_node[i] - drain) > kBiasTolerance)
      throw std::runtime_error("v(d) is " + text(drain_node[i]) + " V at point " + std::to_string(i) + ", not " +
                               text(drain) + " V");
    sweep.vgs_v.push_back(type == DeviceType::nmos ? gate[i] : corner.vdd - gate[i]);
    sweep.id_a.push_back(std::fabs(current[i]));
  }

  // pMOS gate rises, so |Vgs| falls
  if (type == DeviceType::pmos) {
    std::reverse(sweep.vgs_v.begin(), sweep.vgs_v.end());
    std::reverse(sweep.id_a.begin(), sweep.id_a.end());
  }

  // the sweep must cover 0 to Vdd plus the headroom
  double lowest = sweep.vgs_v.front(), highest = sweep.vgs_v.back();
  if (lowest > kBiasTolerance || highest < corner.vdd + kGateHeadroom - kBiasTolerance)
    throw std::runtime_error("|Vgs| runs from " + text(lowest) + " V to " + text(highest) + " V, not 0 to " +
                             text(corner.vdd + kGateHeadroom) + " V");
  return sweep;
}

}  // namespace

std::string device_name(const DeviceSize& size) {
  return size.model + "_w" + text(size.width_nm) + "_l" + text(size.length_nm);
}

const std::vector<double>& device_shifts() {
  static const std::vector<double> shifts{0.0, 0.04, 0.08, -0.04};
  return shifts;
}

std::vector<DeviceSize> device_sizes(const Kit& kit) {
  // group by flavour, L and W, to a thousandth of a nm
  std::map<std::tuple<std::string, long long, long long>, DeviceSize> groups;
  for (const auto& cell : kit.cells) {
    Subcircuit subcircuit = read_subcircuit(kit.path(kit.extracted, cell.name), cell.name, kit.flavours,
                                            kit.length_unit);
    if (subcircuit.transistors.empty())
      throw std::runtime_error("cell " + cell.name + " has no transistors in " + kit.path(kit.extracted, cell.name));
    for (const auto& device : subcircuit.transistors) {
      auto key = std::make_tuple(device.model, std::llround(device.length_nm * 1000),
                                 std::llround(device.width_nm * 1000));
      DeviceSize& size = groups[key];
      if (size.model.empty()) size = {device.model, device.type, device.length_nm, device.width_nm, {}};
      if (size.cells.empty() || size.cells.back() != cell.name) size.cells.push_back(cell.name);
    }
  }
  std::vector<DeviceSize> sizes;
  for (auto& [key, size] : groups) sizes.push_back(size);
  return sizes;
}

std::string write_device_netlist(const Kit& kit, const DeviceSize& size, const std::string& folder) {
  fs::create_directories(folder);
  fs::path plain = fs::path(folder) / (device_name(size) + ".spice");
  fs::path shifted = fs::path(folder) / (device_name(size) + ".shifted.spice");

  // write the device as the kit's extracted netlists do
  std::ostringstream out;
  out << "* " << size_text(size) << ", written by jiwear devices\n"
      << ".subckt " << kDeviceCell << " d g s b\n"
      << kDeviceName << " d g s b " << size.model << " w=" << length_text(size.width_nm, kit.length_unit)
      << " l=" << length_text(size.length_nm, kit.length_unit) << "\n"
      << ".ends " << kDeviceCell << "\n";
  spice::write_text(plain.string(), out.str());

  // read it back as the cells are read
  Subcircuit cell = read_subcircuit(plain.string(), kDeviceCell, kit.flavours, kit.length_unit);
  if (cell.transistors.size() != 1)
    throw std::runtime_error(plain.string() + " reads back with " + std::to_string(cell.transistors.size()) +
                             " transistors, not 1");
  const Transistor& device = cell.transistors.front();
  if (device.model != size.model || device.type != size.type ||
      std::fabs(device.width_nm - size.width_nm) > kSizeTolerance ||
      std::fabs(device.length_nm - size.length_nm) > kSizeTolerance)
    throw std::runtime_error(plain.string() + " reads back as " + type_text(device.type) + " " + device.model +
                             " W " + text(device.width_nm) + " nm L " + text(device.length_nm) + " nm, not " +
                             type_text(size.type) + " " + size_text(size));

  // series source from the product's writer
  write_shifted_netlist(plain.string(), cell, {}, shifted.string(),
                        "Written by jiwear devices: gate-series source at 0 V, set per sweep by alter.");
  return shifted.string();
}

std::string device_deck(const Kit& kit, const CornerConfig& corner, const DeviceSize& size, const std::string& models,
                        const std::string& netlist) {
  static_assert(kGateHeadroom > 0.08, "headroom must exceed the largest positive series source value");
  bool nmos = size.type == DeviceType::nmos;
  std::string deck = spice::read_text((fs::path(kit.root) / "decks" / "device.sp").string());
  return spice::fill_template(
      deck, {{"model", size.model},
             {"width_nm", text(size.width_nm)},
             {"length_nm", text(size.length_nm)},
             {"corner", corner.name},
             {"models", models},
             {"section", kit.process(corner).section},
             {"netlist", fs::absolute(netlist).string()},
             {"temp", text(corner.temp)},
             {"rail", nmos ? "0" : text(corner.vdd)},
             {"subcircuit", kDeviceCell},
             {"series_source", series_source(kDeviceName)},
             {"inner_gate", inner_gate(kDeviceName)},
             {"shifts", join(device_shifts())},
             {"drains", join(drain_biases(corner, size.type))},
             {"gate_start", nmos ? "0" : text(-kGateHeadroom)},
             {"gate_stop", nmos ? text(corner.vdd + kGateHeadroom) : text(corner.vdd)},
             {"gate_step", text(kGateStep)}});
}

DeviceSweeps read_device_sweeps(const std::string& folder, const CornerConfig& corner, const DeviceSize& size) {
  DeviceSweeps sweeps;
  sweeps.folder = folder;
  std::vector<double> drains = drain_biases(corner, size.type);
  for (double shift : device_shifts())
    for (std::size_t d = 0; d < drains.size(); ++d) {
      std::string path = (fs::path(folder) / sweep_file(shift, drains[d])).string();
      try {
        GateSweep sweep = read_sweep(path, corner, size.type, shift, drains[d]);
        (d == 0 ? sweeps.saturation : sweeps.half_drain)[shift] = sweep;
      } catch (const std::exception& error) {
        throw std::runtime_error(size_text(size) + ", sweep " + path + ": " + error.what() + "; " + where(folder));
      }
    }
  return sweeps;
}

std::vector<DeviceSweeps> run_device_sweeps(const Kit& kit, const CornerConfig& corner,
                                            const std::vector<DeviceSize>& sizes,
                                            const std::vector<std::string>& netlists, const std::string& work_folder,
                                            int workers) {
  if (netlists.size() != sizes.size())
    throw std::runtime_error(std::to_string(netlists.size()) + " device netlists for " +
                             std::to_string(sizes.size()) + " sizes");

  // one job a flavour and size
  std::string models = section_library(kit, corner, work_folder);
  std::vector<spice::Job> jobs;
  for (std::size_t i = 0; i < sizes.size(); ++i) {
    const DeviceSize& size = sizes[i];
    spice::Job job;
    job.folder = (fs::path(work_folder) / device_name(size)).string();
    job.deck = device_deck(kit, corner, size, models, netlists[i]);
    for (double shift : device_shifts())
      for (double drain : drain_biases(corner, size.type)) job.outputs.push_back(sweep_file(shift, drain));
    job.environment = kit.environment;
    jobs.push_back(job);
  }
  spice::run_jobs(jobs, workers, kit.spiceinit);

  std::vector<DeviceSweeps> out;
  for (std::size_t i = 0; i < sizes.size(); ++i) out.push_back(read_device_sweeps(jobs[i].folder, corner, sizes[i]));
  return out;
}

std::vector<DeviceSweeps> run_device_sweeps(const Kit& kit, const CornerConfig& corner,
                                            const std::vector<DeviceSize>& sizes, const std::string& work_folder,
                                            int workers) {
  // The runner empties each job folder before its run, so the netlists are kept beside the job folders.
  std::string netlist_folder = (fs::path(work_folder) / "netlists").string();
  std::vector<std::string> netlists;
  for (const auto& size : sizes) netlists.push_back(write_device_netlist(kit, size, netlist_folder));
  return run_device_sweeps(kit, corner, sizes, netlists, work_folder, workers);
}

FlavourFit fit_flavour(const DeviceSize& size, const DeviceSweeps& sweeps, double vdd) {
  FlavourFit out{size.model, size.type, size.length_nm, size.width_nm, size.cells, {}, {}, {}, 0.0, sweeps.folder};
  double w_over_l = size.width_nm / size.length_nm;
  std::string step = "zero-shift sweep";
  try {
    // band from the zero-shift current at |Vgs| = Vdd, the same for every shift
    auto zero = sweeps.saturation.find(0.0);
    if (zero == sweeps.saturation.end()) throw std::runtime_error("no zero-shift sweep at |Vds| = Vdd");
    double reference = spice::value_at(zero->second.vgs_v, zero->second.id_a, vdd);
    CurrentBand band{kFitFraction * reference, reference};
    out.fit = fit_alpha_power(zero->second.vgs_v, zero->second.id_a, w_over_l, band);

    for (const auto& [shift, sweep] : sweeps.saturation) {
      step = "sweep with series source " + text(shift) + " V";
      AlphaPowerFit shifted = fit_alpha_power(sweep.vgs_v, sweep.id_a, w_over_l, band);
      out.vth_by_shift[shift] = shifted.vth_v;
    }
    out.shift_slope = shift_slope(out.vth_by_shift);

    // half drain against its own current at |Vgs| = Vdd
    step = "zero-shift sweep at |Vds| = Vdd / 2";
    auto half = sweeps.half_drain.find(0.0);
    if (half == sweeps.half_drain.end()) throw std::runtime_error("no zero-shift sweep at |Vds| = Vdd / 2");
    double half_reference = spice::value_at(half->second.vgs_v, half->second.id_a, vdd);
    out.half_drain = fit_alpha_power(half->second.vgs_v, half->second.id_a, w_over_l,
                                     CurrentBand{kFitFraction * half_reference, half_reference});
  } catch (const std::exception& error) {
    throw std::runtime_error(size_text(size) + ", " + step + ": " + error.what() + "; " + where(sweeps.folder));
  }
  return out;
}

void check_shift_slope(const FlavourFit& fit) {
  if (std::isfinite(fit.shift_slope) && std::fabs(fit.shift_slope - 1.0) <= kShiftSlopeBound) return;
  std::string values;
  for (const auto& [shift, vth] : fit.vth_by_shift)
    values += (values.empty() ? "" : ", ") + text(shift * 1e3) + " mV -> " + text(vth * 1e3) + " mV";
  throw std::runtime_error(fit.model + " W " + text(fit.width_nm) + " nm L " + text(fit.length_nm) +
                           " nm: Vth moves with the series source at slope " + text(fit.shift_slope) +
                           ", outside 1 +- " + text(kShiftSlopeBound) + " (" + values + "); " + where(fit.folder));
}

std::vector<FlavourFit> fit_flavours(const Kit& kit, const CornerConfig& corner, const std::string& work_folder,
                                     int workers) {
  std::vector<DeviceSize> sizes = device_sizes(kit);
  std::vector<DeviceSweeps> sweeps = run_device_sweeps(kit, corner, sizes, work_folder, workers);
  std::vector<FlavourFit> fits;
  for (std::size_t i = 0; i < sizes.size(); ++i) {
    fits.push_back(fit_flavour(sizes[i], sweeps[i], corner.vdd));
    check_shift_slope(fits.back());
  }
  return fits;
}

nlohmann::json to_json(const Kit& kit, const CornerConfig& corner, const std::vector<FlavourFit>& fits) {
  nlohmann::json flavours = nlohmann::json::array();
  for (const auto& fit : fits) {
    nlohmann::json shifts = nlohmann::json::array();
    for (const auto& [shift, vth] : fit.vth_by_shift) shifts.push_back({{"shift_v", shift}, {"vth_v", vth}});
    flavours.push_back({{"model", fit.model},
                        {"type", fit.type == DeviceType::nmos ? "nmos" : "pmos"},
                        {"length_nm", fit.length_nm},
                        {"width_nm", fit.width_nm},
                        {"cells", fit.cells},
                        {"fit", to_json(fit.fit)},
                        {"half_drain", to_json(fit.half_drain)},
                        {"vth_by_shift", shifts},
                        {"shift_slope", fit.shift_slope}});
  }
  return {{"kit", kit.name},
          {"corner", corner.name},
          {"process", corner.process},
          {"section", kit.process(corner).section},
          {"vdd_v", corner.vdd},
          {"temp_c", corner.temp},
          {"fit_fraction", kFitFraction},
          {"gate_step_v", kGateStep},
          {"gate_headroom_v", kGateHeadroom},
          {"shifts_v", device_shifts()},
          {"shift_slope_bound", kShiftSlopeBound},
          {"flavours", flavours}};
}

}  // namespace jiwear
