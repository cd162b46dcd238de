// jiwear command
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <cmath>
#include <map>
#include <numeric>
#include <optional>
#include <random>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>

#include <sys/resource.h>

#include "jiwear/bti.hpp"
#include "jiwear/calculator.hpp"
#include "jiwear/chi_square.hpp"
#include "jiwear/device.hpp"
#include "jiwear/characterise.hpp"
#include "jiwear/checks.hpp"
#include "jiwear/committed.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/liberty_header.hpp"
#include "jiwear/liberty_writer.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/omitted.hpp"
#include "jiwear/phases.hpp"
#include "jiwear/placed.hpp"
#include "jiwear/shifted.hpp"
#include "jiwear/slew_axis.hpp"
#include "jiwear/spice.hpp"
#include "jiwear/stress.hpp"
#include "jiwear/thresholds.hpp"

namespace fs = std::filesystem;
using namespace jiwear;

namespace {

// Every number on the command line is read here, in plain decimal or exponent form only, so that a bad value names
// its flag and 0x10, inf or nan are refused.
double parse_number(const std::string& text, const std::string& flag) {
  static const std::regex plain(R"([+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?)");
  double value = 0.0;
  bool read = std::regex_match(text, plain);
  if (read) {
    errno = 0;
    value = std::strtod(text.c_str(), nullptr);
    read = errno == 0 && std::isfinite(value);
  }
  if (!read) throw std::invalid_argument(flag + " is not a finite number in decimal or exponent form: '" + text + "'");
  return value;
}

std::size_t parse_count(const std::string& text, const std::string& flag) {
  double value = parse_number(text, flag);
  if (!(value >= 1.0) || value != std::floor(value) || value > 1e9)
    throw std::invalid_argument(flag + " must be a whole number from 1, got '" + text + "'");
  return static_cast<std::size_t>(value);
}

// Values of one command's flags, as the command-line parser leaves them
struct Arguments {
  std::map<std::string, std::vector<std::string>> values;

  std::string need(const std::string& key) const {
    auto found = values.find(key);
    if (found == values.end()) throw std::invalid_argument("missing --" + key);
    if (found->second.size() != 1) throw std::invalid_argument("--" + key + " given more than once");
    return found->second.front();
  }
  std::string get(const std::string& key, const std::string& otherwise) const {
    return values.count(key) ? need(key) : otherwise;
  }
  std::vector<std::string> all(const std::string& key) const {
    auto found = values.find(key);
    return found == values.end() ? std::vector<std::string>{} : found->second;
  }
  double number(const std::string& key) const { return parse_number(need(key), "--" + key); }
  std::size_t count(const std::string& key) const { return parse_count(need(key), "--" + key); }
  int workers() const {
    if (!values.count("workers")) return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::size_t workers = count("workers");
    if (workers > 4096) throw std::invalid_argument("--workers must be at most 4096, got '" + need("workers") + "'");
    return static_cast<int>(workers);
  }
};

// A cell or corner that the command line names, refused as a usage error when the kit has none of that name
const CornerConfig& named_corner(const Kit& kit, const std::string& name) {
  for (const auto& corner : kit.corners)
    if (corner.name == name) return corner;
  std::string known;
  for (const auto& corner : kit.corners) known += (known.empty() ? "" : ", ") + corner.name;
  throw std::invalid_argument(kit.name + " has no corner " + name + " (it has " + known + ")");
}

const CellConfig& named_cell(const Kit& kit, const std::string& name) {
  for (const auto& cell : kit.cells)
    if (cell.name == name) return cell;
  throw std::invalid_argument(kit.name + " has no cell " + name);
}

// The cells that --cell names, each checked before any runs, or every cell of the kit
std::vector<std::string> cell_names(const Kit& kit, const Arguments& args) {
  std::vector<std::string> names = args.all("cell");
  for (const auto& name : names) named_cell(kit, name);
  if (names.empty())
    for (const auto& cell : kit.cells) names.push_back(cell.name);
  return names;
}

const CornerConfig& fresh_twin(const Kit& kit, const CornerConfig& aged) {
  for (const auto& corner : kit.corners)
    if (!corner.aged() && corner.process == aged.process && corner.vdd == aged.vdd && corner.temp == aged.temp)
      return corner;
  throw std::runtime_error("corner " + aged.name + " has no fresh corner with the same process, supply and temperature");
}

// User and system time of every child process that has ended and been waited for
double children_cpu_seconds() {
  rusage usage{};
  if (getrusage(RUSAGE_CHILDREN, &usage) != 0) throw std::runtime_error("getrusage of the ngspice runs failed");
  auto seconds = [](const timeval& value) { return value.tv_sec + value.tv_usec * 1e-6; };
  return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

int characterise(const Arguments& args) {
  auto started = std::chrono::steady_clock::now();
  std::string kit_file = args.need("kit");
  Kit kit = read_kit(kit_file);
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  if (corner.aged())
    throw std::invalid_argument("corner " + corner.name + " is aged; characterise its fresh corner and write its "
                                "library with jiwear liberty");
  int workers = args.workers();
  std::string out = args.get("out", "build/char");
  std::string work = args.get("work", "build/work");
  std::string device_fits = args.get("devices", "build/devices/" + kit.name + "_" + corner.name + ".json");
  std::string phase = args.get("phase", "all");
  if (phase != "all" && phase != "setup" && phase != "sweep" && phase != "assemble")
    throw std::invalid_argument("--phase must be setup, sweep or assemble, got '" + phase + "'");
  if (phase != "sweep" && args.values.count("related")) throw std::invalid_argument("--related belongs to --phase sweep");
  std::vector<std::string> names = cell_names(kit, args);

  if (phase == "sweep") args.need("related");

  CharacteriseOptions options;
  options.workers = workers;
  options.work_folder = work;
  for (const auto& name : names) {
    const CellConfig& cell = named_cell(kit, name);
    std::cout << "characterise " << name << " at " << corner.name << " from " << kit.path(kit.extracted, name)
              << (phase == "all" ? "" : ", phase " + phase) << std::endl;
    auto cell_started = std::chrono::steady_clock::now();
    long transients_before = spice::transient_count();
    double cpu_before = children_cpu_seconds();
    if (phase == "all")
      run_all_phases(kit, kit_file, corner, cell, work, device_fits, out, options);
    else if (phase == "setup")
      run_setup_phase(kit, kit_file, corner, cell, work, options);
    else if (phase == "sweep")
      run_sweep_phase(kit, kit_file, corner, cell, args.need("related"), work, device_fits, options);
    else
      run_assemble_phase(kit, kit_file, corner, cell, work, device_fits, out, options);

    // the cell's own cost: its ngspice runs are the children that ended during it
    std::cout << "characterise " << name << " at " << corner.name << ": "
              << spice::transient_count() - transients_before << " transients, " << std::fixed
              << std::setprecision(1)
              << std::chrono::duration<double>(std::chrono::steady_clock::now() - cell_started).count() << " s, "
              << children_cpu_seconds() - cpu_before << " CPU-s of ngspice" << std::defaultfloat << std::endl;
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "characterise " << kit.name << " " << corner.name << ": " << spice::transient_count() << " transients, "
            << std::fixed << std::setprecision(1) << seconds << " s on " << workers << " workers" << std::endl;
  return 0;
}

// The characterisation as phases of independent commands, one a line. Every job of a phase may run at once, and a
// phase needs only the files of the phases before it.
int jobs(const Arguments& args, const std::string& self) {
  std::string kit_file = args.need("kit");
  Kit kit = read_kit(kit_file);
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  if (corner.aged()) throw std::invalid_argument("corner " + corner.name + " is aged; list its fresh corner's jobs");
  std::string phase = args.get("phase", "all");
  if (phase != "all" && phase != "setup" && phase != "sweep" && phase != "assemble")
    throw std::invalid_argument("--phase must be setup, sweep or assemble, got '" + phase + "'");
  std::string workers = std::to_string(args.values.count("workers") ? args.workers() : 1);
  std::string out = args.get("out", "build/char");
  std::string work = args.get("work", "build/work");
  std::string device_fits = args.get("devices", "build/devices/" + kit.name + "_" + corner.name + ".json");
  std::string program = args.get("jiwear", self);
  // every cell is checked before the first line, because a cut list fed to xargs runs part of the phase
  std::vector<std::string> names = cell_names(kit, args);

  for (const auto& text : {program, kit_file, out, work, device_fits})
    if (text.find_first_of(" \t\n'\"\\$;&|<>") != std::string::npos)
      throw std::invalid_argument("a job line cannot carry the path '" + text + "'");

  std::string base = program + " characterise --kit " + kit_file + " --corner " + corner.name;
  auto section = [&](const std::string& name, const std::string& title) {
    if (phase == "all") std::cout << "# phase " << name << ": " << title << "\n";
    return phase == "all" || phase == name;
  };
  if (section("setup", "load axis, grid and time step of each cell"))
    for (const auto& name : names)
      std::cout << base << " --cell " << kit.cell(name).name << " --phase setup --work " << work << " --workers "
                << workers << "\n";
  if (section("sweep", "screens and sensitivity runs, one job a cell and related pin"))
    for (const auto& name : names)
      for (const auto& pin : kit.cell(name).inputs)
        std::cout << base << " --cell " << name << " --phase sweep --related " << pin << " --work " << work
                  << " --devices " << device_fits << " --workers " << workers << "\n";
  if (section("assemble", "arc models from the files of both phases"))
    for (const auto& name : names)
      std::cout << base << " --cell " << name << " --phase assemble --work " << work << " --devices " << device_fits
                << " --out " << out << "\n";
  return 0;
}

// Output transitions at the smallest load of every cell of the kit, each fresh corner, at one input slew
std::vector<EdgeTransition> kit_transitions(const Kit& kit, double slew_s, const std::string& work,
                                            const CharacteriseOptions& options, const std::string& stage) {
  std::vector<EdgeTransition> rows;
  std::size_t fresh = 0;
  for (const auto& corner : kit.corners) fresh += corner.aged() ? 0 : 1;
  for (const auto& corner : kit.corners) {
    if (corner.aged()) continue;
    for (const auto& cell : kit.cells) {
      std::string netlist = write_zero_shift_netlist(kit, cell.name, phase_files(work, corner, cell.name).netlist());
      for (const auto& row : smallest_load_transitions(kit, corner, cell, netlist, kit.path(kit.extracted, cell.name),
                                                       slew_s, options, stage))
        rows.push_back({cell.name + (fresh > 1 ? " " + corner.name : ""), row.arc,
                        row.rising ? "rise" : "fall", row.transition_s});
    }
  }
  if (rows.empty()) throw std::runtime_error(kit.name + " has no fresh corner or no cell");
  return rows;
}

double axis_end(const Kit& kit) {
  std::optional<double> last;
  for (const auto& corner : kit.corners) {
    if (corner.aged()) continue;
    LibertyHeader header = read_liberty_header(kit.process(corner).header);
    double value = header.default_max_transition * header.time_unit_s;
    if (last && *last != value)
      throw std::runtime_error(kit.name + ": fresh corners' headers give unequal default_max_transition");
    last = value;
  }
  if (!last) throw std::runtime_error(kit.name + " has no fresh corner");
  return *last;
}

int slew_axis(const Arguments& args) {
  std::string kit_file = args.need("kit");
  Kit kit = read_kit(kit_file);
  std::string write = args.get("write", "no");
  if (write != "yes" && write != "no") throw std::invalid_argument("--write takes yes or no, got '" + write + "'");
  CharacteriseOptions options;
  options.workers = args.workers();
  options.work_folder = args.get("work", "build/work/slew_axis");
  double start_s = args.values.count("start-ps") ? args.number("start-ps") * 1e-12 : 1e-12;
  double last_s = axis_end(kit);

  int round = 0;
  auto transitions_at = [&](double slew_s) {
    auto rows = kit_transitions(kit, slew_s, options.work_folder, options, "round" + std::to_string(round++));
    const EdgeTransition& fastest = fastest_transition(rows);
    std::cout << std::setprecision(4) << "  input slew " << slew_s * 1e12 << " ps: fastest output transition "
              << fastest.transition_s * 1e12 << " ps (" << fastest.cell << " " << fastest.arc << " " << fastest.edge
              << ")" << std::endl;
    return rows;
  };
  SlewAxisSearch search = search_slew_axis(transitions_at, start_s, last_s);
  std::cout << std::setprecision(4) << kit.name << " slew axis: " << search.first_s * 1e12 << " ps to "
            << last_s * 1e12 << " ps after " << search.rounds.size() << " rounds" << std::endl;
  if (write == "yes") {
    write_slew_axis(kit_file, {search.first_s, last_s}, slew_axis_note(search));
    std::cout << "wrote the slew axis into " << kit_file << std::endl;
  }
  return 0;
}

int axis_check(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  if (!kit.slew_axis) throw std::runtime_error(kit.name + " has no [slew_axis] to check");
  CharacteriseOptions options;
  options.workers = args.workers();
  options.work_folder = args.get("work", "build/work/axis_check");
  double first_s = kit.slew_axis->first_s;
  double last_s = axis_end(kit);
  if (kit.slew_axis->last_s != last_s)
    throw std::runtime_error(kit.name + ": the stored axis ends at " + std::to_string(kit.slew_axis->last_s * 1e12) +
                             " ps where the header's default_max_transition gives " + std::to_string(last_s * 1e12) +
                             " ps");
  auto rows = kit_transitions(kit, first_s, options.work_folder, options, "axis_check");
  int below = 0;
  for (const auto& margin : slew_axis_margins(first_s, rows)) {
    std::cout << margin_line(margin, first_s) << "\n";
    if (margin.below()) ++below;
  }
  std::cout << kit.name << " slew axis check: " << (below ? "FAIL" : "PASS") << ", " << below
            << " cell edges below the axis start" << std::endl;
  return below ? 1 : 0;
}

// Checks every committed model of the corner against its current inputs, compares the refitted ones with their
// committed bytes, and places the models and their shifted netlists where the libraries and checks read them.
int models(const Arguments& args) {
  std::string kit_file = args.need("kit");
  Kit kit = read_kit(kit_file);
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  if (corner.aged()) throw std::invalid_argument("corner " + corner.name + " is aged; its models are its fresh corner's");
  std::string out = args.get("out", "build/char");
  std::vector<std::string> refits = args.all("refit");
  std::vector<std::string> names = cell_names(kit, args);

  int failures = 0;
  std::vector<std::string> placed;
  for (const auto& name : names) {
    named_cell(kit, name);
    std::string committed = committed_model_path(kit, corner, name);
    try {
      read_current_model(kit, kit_file, corner, name);
    } catch (const std::exception& error) {
      std::cout << "FAIL " << error.what() << "\n";
      ++failures;
      continue;
    }
    std::cout << "PASS " << committed << ": every input digest matches\n";
    placed.push_back(name);
  }
  for (const auto& refit : refits) {
    std::string cell = fs::path(refit).stem().string();
    std::string committed = committed_model_path(kit, corner, cell);
    if (!fs::exists(refit)) throw std::runtime_error("refitted model " + refit + " does not exist");
    auto difference = first_difference(spice::read_text(refit), spice::read_text(committed));
    if (difference) {
      std::cout << "FAIL " << refit << " differs from " << committed << " at line " << difference->first << ": "
                << difference->second << "\n";
      ++failures;
    } else {
      std::cout << "PASS " << refit << " is byte-identical to " << committed << "\n";
    }
  }
  if (failures) {
    std::cout << kit.name << " " << corner.name << " committed models: FAIL, " << failures << " of "
              << names.size() + refits.size() << std::endl;
    return 1;
  }

  for (const auto& name : placed) {
    fs::path folder = fs::path(out) / corner.name;
    spice::write_text((folder / (name + ".json")).string(), spice::read_text(committed_model_path(kit, corner, name)));
    write_zero_shift_netlist(kit, name, (folder / (name + ".sp")).string());
  }
  std::cout << kit.name << " " << corner.name << " committed models: PASS, " << placed.size() << " placed in "
            << (fs::path(out) / corner.name).string() << std::endl;
  return 0;
}

int liberty(const Arguments& args) {
  std::string kit_file = args.need("kit");
  Kit kit = read_kit(kit_file);
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  const CornerConfig& model_corner = corner.aged() ? fresh_twin(kit, corner) : corner;
  std::string folder = args.get("char", "build/char");
  LibraryContent content;
  content.name = "jiwear_" + kit.name + "_" + corner.name;
  content.kit = &kit;
  content.corner = &corner;
  content.header = read_liberty_header(kit.process(corner).header);
  std::string pending = args.get("pending", "");
  std::vector<OmittedArc> omitted;
  if (!pending.empty()) {
    omitted = read_omitted_arcs(pending);
    check_omitted_corners(omitted, kit, pending);
  }
  std::size_t cells_left_out = 0;
  for (const auto& cell : kit.cells) {
    std::string file = (fs::path(folder) / model_corner.name / (cell.name + ".json")).string();
    CellResult result = read_placed_model(kit, kit_file, model_corner, cell.name, file);

    // a cell with a listed arc leaves every aged library, so that a netlist mapped on the fresh library fails to link
    std::vector<ListedArc> listed = listed_arcs(result, omitted, model_corner.name);
    if (corner.aged() && !listed.empty()) {
      for (const auto& arc : listed)
        std::cout << "left out " << cell.name << " " << arc.label << " of " << corner.name << ", listed in " << pending
                  << " as " << arc.row->key() << std::endl;
      std::cout << "left out cell " << cell.name << " of " << corner.name << ", because " << pending << " lists "
                << listed.size() << " of its " << result.arcs.size() << " timing groups" << std::endl;
      ++cells_left_out;
      continue;
    }

    // tables from the arc model at every transistor's mean shift, sigma from process and BTI
    std::string extracted = kit.path(kit.extracted, cell.name);
    Subcircuit subcircuit = read_subcircuit(extracted, cell.name, kit.flavours, kit.length_unit);
    double duty = corner.aged() ? *corner.bti_duty : 0.0;
    double time_s = corner.aged() ? *corner.bti_stress_s : 0.0;
    std::vector<TransistorThreshold> thresholds = transistor_thresholds(kit, cell, subcircuit, duty, time_s);
    set_liberty_tables(result, group_shifts(result, mean_shifts(thresholds)),
                       threshold_sigmas(thresholds, corner.aged()));
    if (corner.aged()) check_centre_figures(result, corner.name);
    content.cells.push_back(result);
    content.areas_um2[cell.name] = lef_cell_area(kit.lef, cell.name);
  }
  std::string out = args.need("out");
  spice::write_text(out, write_liberty(content));
  std::cout << "wrote " << out << " with " << content.cells.size() << " cells";
  if (cells_left_out) std::cout << ", " << cells_left_out << " left out";
  std::cout << std::endl;
  return 0;
}

int shifts(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CellConfig& cell = named_cell(kit, args.need("cell"));
  double duty = args.number("duty");
  double time_s = args.number("time");
  std::string netlist = args.get("netlist", kit.path(kit.extracted, cell.name));
  Subcircuit subcircuit = read_subcircuit(netlist, cell.name, kit.flavours, kit.length_unit);
  nlohmann::json rows = nlohmann::json::array();
  std::cout << std::left << std::setw(8) << "device" << std::setw(6) << "type" << std::setw(10) << "gate"
            << std::setw(10) << "L_nm" << std::setw(10) << "W_nm" << std::setw(10) << "duty" << std::setw(12) << "pbar"
            << std::setw(12) << "mu_b_mV" << "sigma_b_mV\n";
  for (const auto& row : transistor_shifts(subcircuit, kit.supplies, cell.inputs, duty, time_s)) {
    const Transistor& device = *row.device;
    std::string type = device.type == DeviceType::nmos ? "nmos" : "pmos";
    std::cout << std::left << std::setw(8) << device.name << std::setw(6) << type << std::setw(10) << device.gate
              << std::setw(10) << device.length_nm << std::setw(10) << device.width_nm << std::setw(10)
              << row.stress.duty << std::setw(12) << std::setprecision(6) << row.moments.mean_capture << std::setw(12)
              << row.moments.mean_mv << row.moments.sigma_mv << "\n";
    rows.push_back({{"name", device.name}, {"type", type}, {"gate", device.gate}, {"length_nm", device.length_nm},
                    {"width_nm", device.width_nm}, {"multiplier", device.multiplier},
                    {"gate_high_probability", row.stress.gate_high_probability}, {"duty", row.stress.duty},
                    {"pbar", row.moments.mean_capture}, {"mu_b_mv", row.moments.mean_mv},
                    {"sigma_b_mv", row.moments.sigma_mv}});
  }
  if (args.values.count("json")) {
    spice::write_text(args.need("json"),
                      nlohmann::json{{"cell", cell.name}, {"duty", duty}, {"time_s", time_s}, {"transistors", rows}}
                              .dump(1) +
                          "\n");
    std::cout << "wrote " << args.need("json") << std::endl;
  }
  return 0;
}


int delay(const Arguments& args) {
  std::string kit_file = args.need("kit");
  Kit kit = read_kit(kit_file);
  const CornerConfig& corner = named_corner(kit, args.need("corner"));

  // an aged corner's own DF and time would be silently replaced by --duty and --time
  if (corner.aged())
    throw std::invalid_argument("corner " + corner.name + " is aged; ask its fresh corner " +
                                fresh_twin(kit, corner).name + " with --duty and --time for the stress");
  const CellConfig& cell = named_cell(kit, args.need("cell"));
  std::string edge = args.need("edge");
  if (edge != "rise" && edge != "fall") throw std::invalid_argument("--edge is rise or fall, got '" + edge + "'");
  Query query{cell.name,
              args.need("related"),
              args.need("output"),
              edge == "rise",
              args.number("slew-ps") * 1e-12,
              args.number("load-ff") * 1e-15,
              args.number("duty"),
              args.number("time"),
              true,
              args.get("when", "")};

  // the pending rows and the model's inputs, checked once before the query
  std::string pending = args.get("pending", "signoff/pending");
  std::vector<OmittedArc> omitted = read_omitted_arcs(pending);
  check_omitted_corners(omitted, kit, pending);
  std::string folder = args.get("char", "build/char");
  read_placed_model(kit, kit_file, corner, cell.name, (fs::path(folder) / corner.name / (cell.name + ".json")).string());
  Calculator calculator(kit, corner, folder);
  Answer answer = calculator.answer(query);

  // the aged figures of an arc that the aged libraries leave out
  if (const OmittedArc* row = omitted_row(omitted, corner.name, query.cell, query.related, query.output))
    std::cerr << "jiwear delay: the aged libraries of " << corner.name << " leave this arc out, as " << pending
              << " lists it:\n  " << row->key() << "  " << row->reason << std::endl;
  std::cout << std::setprecision(6);
  std::cout << query.cell << " " << query.related << "->" << query.output
            << (query.when.empty() ? "" : " when " + query.when) << " output " << edge << ", slew "
            << query.slew_s * 1e12 << " ps, load " << query.load_f * 1e15 << " fF, DF " << query.duty << ", "
            << query.time_s << " s, corner " << corner.name << "\n";
  std::cout << "fresh_delay_ps " << answer.fresh_delay_s * 1e12 << "\n";
  std::cout << "fresh_slew_ps " << answer.fresh_slew_s * 1e12 << "\n";
  std::cout << "aged_delay_ps " << answer.aged_delay_s * 1e12 << "\n";
  std::cout << "aged_slew_ps " << answer.aged_slew_s * 1e12 << "\n";
  std::cout << "fresh_delay_minus3_ps " << (answer.fresh_delay_s - 3 * answer.fresh_delay_sigma_s) * 1e12 << "\n";
  std::cout << "fresh_delay_plus3_ps " << (answer.fresh_delay_s + 3 * answer.fresh_delay_sigma_s) * 1e12 << "\n";
  std::cout << "fresh_slew_minus3_ps " << (answer.fresh_slew_s - 3 * answer.fresh_slew_sigma_s) * 1e12 << "\n";
  std::cout << "fresh_slew_plus3_ps " << (answer.fresh_slew_s + 3 * answer.fresh_slew_sigma_s) * 1e12 << "\n";
  std::cout << "aged_delay_minus3_ps " << (answer.aged_delay_s - 3 * answer.aged_delay_sigma_s) * 1e12 << "\n";
  std::cout << "aged_delay_plus3_ps " << (answer.aged_delay_s + 3 * answer.aged_delay_sigma_s) * 1e12 << "\n";
  std::cout << "aged_slew_minus3_ps " << (answer.aged_slew_s - 3 * answer.aged_slew_sigma_s) * 1e12 << "\n";
  std::cout << "aged_slew_plus3_ps " << (answer.aged_slew_s + 3 * answer.aged_slew_sigma_s) * 1e12 << "\n";
  std::cout << "sigma: process " << process_sigma_v * 1e3 << " mV a transistor, BTI from the AT-B model, first order\n";
  std::cout << "shift table (device, device duty, mu_b mV, sigma_b mV):\n";
  for (const auto& device : *answer.shifts)
    std::cout << "  " << device.name << " " << device.duty << " " << device.mean_v * 1e3 << " " << device.sigma_v * 1e3
              << "\n";
  std::cout << "D, s and the time constants come from a high-k 45 nm study and are not calibrated for this kit; "
               "the BTI model has no temperature term.\n";
  return 0;
}

int bench(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  std::string cell = named_cell(kit, args.need("cell")).name;
  std::size_t count = args.count("queries");
  std::string folder = args.get("char", "build/char");
  Calculator calculator(kit, corner, folder);
  CellResult model =
      read_cell_result((fs::path(folder) / corner.name / (cell + ".json")).string());

  // queries spread over the table, one stress
  std::vector<Query> queries;
  std::mt19937_64 engine(1);
  auto unit = [&]() { return (engine() >> 11) * (1.0 / 9007199254740992.0); };
  for (int k = 0; k < 1024; ++k) {
    double slew = model.slews_s.front() + unit() * (model.slews_s.back() - model.slews_s.front());
    double load = model.loads_f.front() + unit() * (model.loads_f.back() - model.loads_f.front());
    queries.push_back(
        {cell, args.need("related"), args.need("output"), (k & 1) == 0, slew, load, 0.5, 1e8, true, args.get("when", "")});
  }
  calculator.answer(queries.front());

  // library calls on this thread: the query that jiwear delay answers, with sigma, and the mean alone
  auto rate_of = [&](bool with_sigma, double& checksum) {
    for (auto& query : queries) query.with_sigma = with_sigma;
    auto started = std::chrono::steady_clock::now();
    for (std::size_t k = 0; k < count; ++k) {
      Answer answer = calculator.answer(queries[k % queries.size()]);
      checksum += answer.aged_delay_s + answer.aged_delay_sigma_s;
    }
    return count / std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  };
  double checksum = 0.0;
  double rate = rate_of(true, checksum);
  double mean_rate = rate_of(false, checksum);

  // one direct ngspice run of a point, models loaded once, for the ratio
  const CellConfig& config = kit.cell(cell);
  std::string base = (fs::path(folder) / corner.name / cell).string();
  CharacteriseOptions options;
  options.workers = 1;
  options.work_folder = args.get("work", "build/work/bench");
  options.time_step = model.time_step;
  auto spice_started = std::chrono::steady_clock::now();
  const ArcResult& arc = find_arc(model, {args.need("related"), args.need("output"), args.get("when", "")});
  simulate_arc_points(kit, corner, config, base + ".sp", kit.path(kit.extracted, cell), arc.related, arc.output,
                      {{queries[0].slew_s, queries[0].load_f, {}}}, settle_time(model, queries[0].load_f), options,
                      "bench", sides_of(arc));
  double spice_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - spice_started).count();
  std::cout << std::setprecision(4) << "bench " << cell << " " << arc_label(arc)
            << ": " << count << " queries on one thread, " << rate << " queries a second with sigma, as jiwear delay "
            << "answers them, and " << mean_rate << " a second for the mean alone, a ratio of " << rate / mean_rate
            << " (checksum " << checksum << "); one direct ngspice run of a point took " << spice_seconds << " s with its model load, "
            << spice_seconds * rate << " times a query with sigma" << std::endl;
  return 0;
}

// Every arc at the points where characterisation chose its time step: the chosen setting against the reference
int step_check(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  std::string folder = args.get("char", "build/char");
  std::vector<std::string> names = cell_names(kit, args);
  CharacteriseOptions defaults;
  int failures = 0;
  for (const auto& name : names) {
    const CellConfig& cell = named_cell(kit, name);
    std::string base = (fs::path(folder) / corner.name / cell.name).string();
    CellResult model = read_cell_result(base + ".json");
    if (model.time_step_points.empty()) throw std::runtime_error(base + ".json has no time step points");
    std::vector<ArcPoint> points;
    double largest = 0.0;
    for (const auto& [slew, load] : model.time_step_points) {
      points.push_back({slew, load, {}});
      largest = std::max(largest, load);
    }
    for (const auto& arc : model.arcs) {
      std::vector<std::vector<PointResult>> runs;
      for (bool reference : {false, true}) {
        CharacteriseOptions options;
        options.workers = args.workers();
        options.time_step = reference ? defaults.reference_step : model.time_step;
        options.work_folder = args.get("work", "build/work/step_check");
        runs.push_back(simulate_arc_points(kit, corner, cell, base + ".sp", kit.path(kit.extracted, cell.name),
                                           arc.related, arc.output, points, settle_time(model, largest), options,
                                           "step_" + arc_folder(arc) + (reference ? "_reference" : "_chosen"),
                                           sides_of(arc)));
      }
      StepVerdict worst = worst_step(runs[0], runs[1], defaults.step_bound_s);
      std::size_t worst_point = worst.point;
      std::cout << std::setprecision(5) << (worst.pass ? "PASS " : "FAIL ") << "step " << cell.name << " "
                << arc_label(arc) << " " << worst.quantity << " (bound "
                << defaults.step_bound_s * 1e12 << " ps): " << describe(model.time_step) << " against "
                << describe(defaults.reference_step) << " differs by " << worst.largest_s * 1e12 << " ps at "
                << points[worst_point].slew_s * 1e12 << " ps, " << points[worst_point].load_f * 1e15
                << " fF, the worst of " << points.size() << " points" << std::endl;
      if (!worst.pass) ++failures;
    }
  }
  return failures ? 1 : 0;
}

std::string bound_text(double percent, double ps) {
  std::ostringstream text;
  text << "(bound " << percent << "% or " << ps << " ps)";
  return text.str();
}

// One verdict line a figure, with the place, the figure and its bound ahead of any number, so that a planted fault can
// name the comparison that it pushes past its bound.
int report_comparisons(const std::vector<Comparison>& rows, const std::string& csv, const std::string& title,
                       const Bounds& bounds, const std::vector<OmittedArc>& omitted = {},
                       const std::string& fresh_corner = "") {
  std::ostringstream file;
  file << comparison_csv_header() << "\n";
  int failures = 0, listed = 0;
  const Comparison* worst_value = nullptr;
  const Comparison* worst_shift = nullptr;
  std::cout << std::setprecision(4);
  for (const auto& row : rows) {
    file << comparison_csv_row(row) << "\n";
    std::string place = row.cell + " " + arc_label(row.related, row.output, row.when) + " " + row.quantity + " " + row.label;
    bool value_ok = row.value_error_s <= row.value_bound_s;
    std::cout << (value_ok ? "PASS " : "FAIL ") << place << " value " << bound_text(bounds.value_pct, bounds.value_ps)
              << ": aged " << row.aged_model_s * 1e12 << " ps against ngspice " << row.aged_spice_s * 1e12
              << " ps, fresh " << row.fresh_model_s * 1e12 << " against " << row.fresh_spice_s * 1e12
              << " ps, worse error " << row.value_error_s * 1e12 << " ps of " << row.value_bound_s * 1e12 << " at "
              << row.slew_s * 1e12 << " ps, " << row.load_f * 1e15 << " fF\n";
    bool shift_ok = row.shift_error_s <= row.shift_bound_s;
    bool listed_miss = listed_shift_miss(row, omitted, fresh_corner);
    // a row judged to a bound of its own (the knot check's) names that bound
    double usual = std::max(bounds.shift_pct / 100.0 * std::fabs(row.aged_spice_s - row.fresh_spice_s),
                            bounds.shift_ps * 1e-12);
    std::ostringstream own_bound;
    own_bound << "(bound " << row.shift_bound_s * 1e12 << " ps)";
    std::cout << (row.judged_shift ? (shift_ok ? "PASS " : listed_miss ? "LISTED MISS " : "FAIL ") : "NOT JUDGED ")
              << place << " shift "
              << (std::fabs(usual - row.shift_bound_s) <= 1e-18 ? bound_text(bounds.shift_pct, bounds.shift_ps)
                                                                  : own_bound.str())
              << ": model " << (row.aged_model_s - row.fresh_model_s) * 1e12
              << " ps against ngspice " << (row.aged_spice_s - row.fresh_spice_s) * 1e12 << " ps, error "
              << row.shift_error_s * 1e12 << " ps of " << row.shift_bound_s * 1e12 << "\n";
    if (listed_miss) ++listed;
    else if (!row.pass) ++failures;
    if (!worst_value || row.value_error_s / row.value_bound_s > worst_value->value_error_s / worst_value->value_bound_s)
      worst_value = &row;
    if (row.judged_shift &&
        (!worst_shift || row.shift_error_s / row.shift_bound_s > worst_shift->shift_error_s / worst_shift->shift_bound_s))
      worst_shift = &row;
  }
  if (!worst_value || !worst_shift) throw std::runtime_error(title + ": nothing was judged");
  spice::write_text(csv, file.str());
  if (listed)
    std::cout << title << ": aged-minus-fresh misses on arcs that signoff/pending leaves out of the aged libraries, "
              << "listed and not counted: " << listed << "\n";
  std::cout << title << ": " << rows.size() << " comparisons, " << failures << " failed; worst value error "
            << worst_value->value_error_s * 1e12 << " ps of " << worst_value->value_bound_s * 1e12 << " ("
            << arc_label(worst_value->related, worst_value->output, worst_value->when) << " " << worst_value->quantity
            << "), worst shift error " << worst_shift->shift_error_s * 1e12 << " ps of "
            << worst_shift->shift_bound_s * 1e12 << " ("
            << arc_label(worst_shift->related, worst_shift->output, worst_shift->when) << " " << worst_shift->quantity
            << "); wrote " << csv << "\n";
  std::cout << title << (failures ? " FAIL" : " PASS") << std::endl;
  return failures ? 1 : 0;
}

// The arcs that --pending leaves out of the aged libraries
std::vector<OmittedArc> omitted_of(const Kit& kit, const Arguments& args) {
  if (!args.values.count("pending")) return {};
  std::vector<OmittedArc> omitted = read_omitted_arcs(args.need("pending"));
  check_omitted_corners(omitted, kit, args.need("pending"));
  return omitted;
}

int unseen(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  int points = static_cast<int>(args.count("points"));
  unsigned seed = static_cast<unsigned>(args.count("seed"));
  std::string folder = args.get("char", "build/char");
  CharacteriseOptions options;
  options.workers = args.workers();
  options.work_folder = args.get("work", "build/work");
  std::vector<std::string> names = cell_names(kit, args);
  std::vector<Comparison> rows;
  std::vector<std::string> no_corner;
  for (const auto& name : names) {
    const CellConfig& cell = named_cell(kit, name);
    std::string base = (fs::path(folder) / corner.name / name).string();
    CellResult model = read_cell_result(base + ".json");
    auto cell_rows = unseen_point_check(kit, corner, cell, model, base + ".sp", kit.path(kit.extracted, name), points,
                                        seed, 0.08, Bounds{}, options, &no_corner);
    rows.insert(rows.end(), cell_rows.begin(), cell_rows.end());
  }
  std::cout << "unseen points " << kit.name << " " << corner.name << ": " << no_corner.size()
            << " ramp-end corner points could not be placed" << (no_corner.empty() ? "" : ":") << "\n";
  for (const auto& line : no_corner) std::cout << "  " << line << "\n";
  return report_comparisons(rows, args.need("csv"), "unseen points " + kit.name + " " + corner.name, Bounds{},
                            omitted_of(kit, args), corner.name);
}

int knot_check(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  const CellConfig& cell = named_cell(kit, args.need("cell"));
  std::string folder = args.get("char", "build/char");
  CharacteriseOptions options;
  options.workers = args.workers();
  options.work_folder = args.get("work", "build/work");
  std::string base = (fs::path(folder) / corner.name / cell.name).string();
  CellResult model = read_cell_result(base + ".json");
  const ArcResult& arc = find_arc(model, parse_named_arc(args.need("arc")));
  auto rows = knot_check(kit, corner, cell, model, base + ".sp", kit.path(kit.extracted, cell.name), arc, Bounds{},
                         options);
  return report_comparisons(rows, args.need("csv"), "ramp-end knots " + cell.name, Bounds{});
}

int duty_time(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  const CellConfig& cell = named_cell(kit, args.need("cell"));
  double time_s = args.number("time");
  std::string folder = args.get("char", "build/char");
  CharacteriseOptions options;
  options.workers = args.workers();
  options.work_folder = args.get("work", "build/work");

  std::vector<NamedArc> arcs;
  for (const auto& text : args.all("arc")) arcs.push_back(parse_named_arc(text));

  // reference shifts written by scripts/reference_shifts.py table --json
  std::vector<std::pair<double, std::string>> tables;
  for (const auto& text : args.all("reference")) {
    auto equals = text.find('=');
    if (equals == std::string::npos) throw std::invalid_argument("--reference takes DF=FILE, got '" + text + "'");
    tables.push_back({parse_number(text.substr(0, equals), "--reference"), text.substr(equals + 1)});
  }
  ReferenceShifts references = read_reference_shifts(tables, cell.name, time_s);
  std::string base = (fs::path(folder) / corner.name / cell.name).string();
  CellResult model = read_cell_result(base + ".json");
  for (const auto& named : arcs) find_arc(model, named);
  auto rows = duty_time_check(kit, corner, cell, model, base + ".sp", kit.path(kit.extracted, cell.name), arcs,
                              references, time_s, Bounds{}, options);
  return report_comparisons(rows, args.need("csv"), "DF and time " + cell.name, Bounds{}, omitted_of(kit, args),
                            corner.name);
}

int monte_carlo(const Arguments& args) {
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));

  // the base seed, a whole number of 64 bits
  std::string seed_text = args.need("seed");
  bool digits = !seed_text.empty() && seed_text.size() <= 20 &&
                seed_text.find_first_not_of("0123456789") == std::string::npos;
  if (digits && seed_text.size() == 20) digits = seed_text <= "18446744073709551615";
  if (!digits)
    throw std::invalid_argument("--seed must be a whole number from 0 to 18446744073709551615, got '" + seed_text +
                                "'");
  std::uint64_t base = std::stoull(seed_text);

  // arcs as CELL:RELATED:OUTPUT[:WHEN], or RELATED:OUTPUT of the --cell; each its own seed, refused when two share one
  std::string default_cell = args.get("cell", "");
  std::vector<SeededArc> arcs;
  for (const auto& text : args.all("arc")) {
    std::string cell_name = default_cell, rest = text;
    std::size_t colon = text.find(':');
    if (colon != std::string::npos && (default_cell.empty() || text.find(':', colon + 1) != std::string::npos)) {
      cell_name = text.substr(0, colon);
      rest = text.substr(colon + 1);
    }
    if (cell_name.empty())
      throw std::invalid_argument("--arc takes CELL:RELATED:OUTPUT[:WHEN] (or RELATED:OUTPUT with --cell), got '" +
                                  text + "'");
    NamedArc named;
    try {
      named = parse_named_arc(rest);
    } catch (const std::invalid_argument&) {
      throw std::invalid_argument("--arc takes CELL:RELATED:OUTPUT[:WHEN] (or RELATED:OUTPUT with --cell), got '" +
                                  text + "'");
    }
    named_cell(kit, cell_name);
    arcs.push_back({cell_name, named, arc_seed(base, cell_name, named.related, named.output, named.when)});
  }
  if (arcs.empty()) throw std::invalid_argument("missing --arc");
  check_distinct_seeds(arcs);

  int samples = static_cast<int>(args.count("samples"));
  double duty = args.number("duty");
  double time_s = args.number("time");
  CharacteriseOptions options;
  options.workers = args.workers();
  options.work_folder = args.get("work", "build/work");
  std::string csv = args.need("csv");
  std::string folder = args.get("char", "build/char");
  for (const auto& seeded : arcs)
    find_arc(read_cell_result((fs::path(folder) / corner.name / (seeded.cell + ".json")).string()), seeded.arc);

  struct ArcRows {
    const SeededArc* arc;
    std::vector<SigmaComparison> rows;
  };
  std::vector<ArcRows> results;
  for (const auto& seeded : arcs) {
    const CellConfig& cell = named_cell(kit, seeded.cell);
    std::string base_path = (fs::path(folder) / corner.name / cell.name).string();
    CellResult model = read_cell_result(base_path + ".json");
    std::cout << "Monte Carlo " << cell.name << " " << arc_label(seeded.arc.related, seeded.arc.output, seeded.arc.when) << ": "
              << samples << " samples, seed " << seeded.seed << std::endl;
    results.push_back({&seeded, monte_carlo_check(kit, corner, cell, model, base_path + ".sp",
                                                  kit.path(kit.extracted, cell.name), seeded.arc, samples,
                                                  seeded.seed, duty, time_s, options)});
  }

  std::ostringstream file;
  file << "cell,related,output,when,quantity,slew_ps,load_ff,duty,time_s,samples,seed,sample_mean_ps,sample_sigma_ps,"
          "sample_sigma_se_ps,sample_skew,model_mean_ps,model_sigma_ps,error_ps,bound_ps,sigma_floor_met,pass\n";
  int failures = 0;
  for (const auto& [seeded, rows] : results) {
    int arc_failures = 0;
    for (const auto& row : rows) {
      file << std::setprecision(6) << row.cell << "," << row.related << "," << row.output << "," << row.when << ","
           << row.quantity
           << "," << row.slew_s * 1e12 << "," << row.load_f * 1e15 << "," << duty << "," << time_s << "," << samples
           << "," << seeded->seed << "," << row.sample_mean_s * 1e12 << "," << row.sample_sigma_s * 1e12 << ","
           << row.sample_sigma_se_s * 1e12 << "," << row.sample_skew << "," << row.model_mean_s * 1e12 << ","
           << row.model_sigma_s * 1e12 << "," << row.error_s * 1e12 << "," << row.bound_s * 1e12 << ","
           << (row.floor_met ? "yes" : "no") << "," << (row.pass ? "PASS" : "FAIL") << "\n";
      bool is_delay = row.quantity == "cell_rise" || row.quantity == "cell_fall";
      std::cout << (row.pass ? "PASS " : "FAIL ") << row.cell << " " << arc_label(row.related, row.output, row.when)
                << " " << row.quantity << " sigma (bound " << monte_carlo_pct << "% or " << monte_carlo_floor_s * 1e12
                << " ps" << (is_delay ? ", model at least " : "") << std::setprecision(5);
      if (is_delay) std::cout << monte_carlo_sigma_floor_s * 1e12 << " ps";
      std::cout << "): model " << row.model_sigma_s * 1e12 << " ps against " << row.sample_sigma_s * 1e12
                << " ps (standard error " << row.sample_sigma_se_s * 1e12 << " ps) of " << samples
                << " samples, error " << row.error_s * 1e12 << " ps of " << row.bound_s * 1e12 << " at "
                << row.slew_s * 1e12 << " ps, " << row.load_f * 1e15 << " fF; mean " << row.sample_mean_s * 1e12
                << " ps (model " << row.model_mean_s * 1e12 << "), skew " << row.sample_skew
                << (row.floor_met ? "" : ", model sigma below its floor") << "\n";
      if (!row.pass) ++arc_failures;
    }
    std::cout << "Monte Carlo " << seeded->cell << " " << arc_label(seeded->arc.related, seeded->arc.output, seeded->arc.when)
              << (arc_failures ? " FAIL" : " PASS") << std::endl;
    failures += arc_failures;
  }
  spice::write_text(csv, file.str());
  std::cout << "Monte Carlo of " << arcs.size() << (arcs.size() == 1 ? " arc" : " arcs") << ": wrote " << csv
            << (failures ? "; FAIL" : "; PASS") << std::endl;
  return failures ? 1 : 0;
}

int devices(const Arguments& args) {
  auto started = std::chrono::steady_clock::now();
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = named_corner(kit, args.need("corner"));
  int workers = args.workers();
  std::string work = args.get("work", "build/work/devices/" + kit.name + "_" + corner.name);
  std::vector<FlavourFit> fits = fit_flavours(kit, corner, work, workers);
  for (const auto& fit : fits)
    std::cout << "  " << fit.model << " W " << fit.width_nm << " nm L " << fit.length_nm << " nm: Vth "
              << fit.fit.vth_v * 1e3 << " mV, alpha " << fit.fit.alpha << ", rms " << fit.fit.rms_relative * 100
              << "%, shift slope " << fit.shift_slope << std::endl;
  std::string out = args.need("out");
  spice::write_text(out, to_json(kit, corner, fits).dump(2) + "\n");
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "devices " << kit.name << " " << corner.name << ": " << fits.size() << " fits, " << std::fixed
            << std::setprecision(1) << seconds << " s, wrote " << out << std::endl;
  return 0;
}

// Table 4 of the paper: L 45 nm, W 1000 nm, 1e8 s, printed beside a run for comparison only
const double table4[10][3] = {{0.1, 19.26, 2.81}, {0.2, 24.88, 3.20}, {0.3, 27.95, 3.37}, {0.4, 29.90, 3.49},
                              {0.5, 31.22, 3.60}, {0.6, 32.21, 3.65}, {0.7, 33.00, 3.65}, {0.8, 33.57, 3.68},
                              {0.9, 34.19, 3.72}, {1.0, 35.10, 3.78}};

// Table 3 of the paper: chi-square p-values of its runs, DF 0.1 to 1.0
const double table3[10] = {0.12, 0.18, 0.98, 0.10, 0.18, 0.65, 0.85, 0.26, 0.37, 0.48};


int sample(const Arguments& args) {
  double length = args.number("length");
  double width = args.number("width");
  double duty = args.number("duty");
  double time_s = args.number("time");
  std::size_t count = args.count("count");
  std::string chi_text = args.get("chi-count", "1000");
  std::size_t chi_count = chi_text == "0" ? 0 : parse_count(chi_text, "--chi-count");
  std::string seed_text = args.need("seed");
  double seed_value = parse_number(seed_text, "--seed");
  if (seed_value < 0.0 || seed_value != std::floor(seed_value) || seed_value > 9.0e15)
    throw std::invalid_argument("--seed must be a whole number, got '" + seed_text + "'");
  auto seed = static_cast<std::uint64_t>(seed_value);
  if (!(duty >= 0.0 && duty <= 1.0)) throw std::invalid_argument("--duty must lie in [0, 1], got " + args.need("duty"));
  if (!(time_s >= 0.0)) throw std::invalid_argument("--time must not be negative, got " + args.need("time"));
  if (chi_count > count)
    throw std::invalid_argument("--count " + std::to_string(count) + " is below the " + std::to_string(chi_count) +
                                " samples of the chi-square test; raise --count or lower --chi-count");

  // sizes in nm, and a device small enough that a draw ends: 100,000 traps is 25 um^2 at D = 4e-3 nm^-2, far above
  // any standard-cell transistor
  for (const auto& [flag, value] : {std::pair<const char*, double>{"--length", length}, {"--width", width}})
    if (!(value >= 1.0))
      throw std::invalid_argument(std::string(flag) + " " + args.need(flag + 2) +
                                  " nm is under 1 nm; lengths and widths are in nm, not um");
  bti::TrapParameters parameters = bti::default_parameters();
  constexpr double most_traps = 1e5;
  double traps = length * width * parameters.density_per_nm2;
  if (!(traps <= most_traps)) {
    std::ostringstream text;
    text << "a device of " << length << " nm by " << width << " nm holds " << traps
         << " traps on average (L W D), more than the " << most_traps << " that jiwear sample draws";
    throw std::invalid_argument(text.str());
  }
  bti::ShiftMoments moments = bti::shift_moments(length, width, duty, time_s, parameters);
  std::vector<double> shifts = bti::sample_shifts(length, width, duty, time_s, count, seed, parameters);

  // sample moments and their standard errors
  double n = static_cast<double>(count);
  double mean = std::accumulate(shifts.begin(), shifts.end(), 0.0) / n;
  double m2 = 0.0, m4 = 0.0;
  for (double value : shifts) {
    double d = value - mean;
    m2 += d * d;
    m4 += d * d * d * d;
  }
  m2 /= n;
  m4 /= n;
  double sigma = count > 1 ? std::sqrt(m2 * n / (n - 1.0)) : 0.0;
  double mean_error = sigma / std::sqrt(n);
  double kurtosis = m2 > 0.0 ? m4 / (m2 * m2) : 0.0;
  double sigma_error = sigma * std::sqrt(std::max(kurtosis - 1.0, 0.0) / (4.0 * n));

  std::cout << std::setprecision(6);
  std::cout << "AT-B threshold shift: L " << length << " nm, W " << width << " nm, duty " << duty << ", " << time_s
            << " s, " << count << " samples, seed " << seed << "\n";
  std::cout << "  Nt " << moments.trap_count << ", eta " << moments.step_mv << " mV, pbar " << moments.mean_capture
            << "\n";
  std::cout << "  sample mean  " << mean << " mV (standard error " << mean_error << "), Nt eta pbar " << moments.mean_mv
            << " mV\n";
  std::cout << "  sample sigma " << sigma << " mV (standard error " << sigma_error << "), eta sqrt(2 Nt pbar) "
            << moments.sigma_mv << " mV\n";

  // chi-square test on a fixed-seed draw without replacement
  if (chi_count == 0) {
    if (args.values.count("chi-json")) throw std::invalid_argument("--chi-json needs a --chi-count above 0");
    std::cout << "chi-square normality test: not run, because --chi-count is 0\n";
  }
  bti::ChiSquareResult chi;
  if (chi_count > 0 && !(sigma > 0.0)) {
    std::cout << "chi-square normality test: not run, because the samples have no variance (every shift is "
              << mean << " mV), and the test needs a non-zero variance\n";
    return 1;
  }
  if (chi_count > 0) {
  std::vector<std::size_t> order(count);
  std::iota(order.begin(), order.end(), 0);
  std::mt19937_64 draw(seed ^ 0x9e3779b97f4a7c15ULL);
  for (std::size_t i = 0; i < chi_count; ++i) {
    std::size_t j = i + static_cast<std::size_t>(draw() % (count - i));
    std::swap(order[i], order[j]);
  }
  std::vector<double> chosen;
  for (std::size_t i = 0; i < chi_count; ++i) chosen.push_back(shifts[order[i]]);
  chi = bti::chi_square_normality(chosen, 0.05);
  std::cout << "chi-square normality test on " << chi_count << " samples drawn at random: k " << chi.classes_k
            << " classes, m " << chi.merged_m << " after merging, phi " << chi.phi << ", chi2 " << chi.chi2 << ", p "
            << chi.p_value << ", " << (chi.normal_at_alpha ? "normal" : "not normal") << " at alpha " << chi.alpha
            << "\n";
  }

  std::cout << "Tables 3 and 4 of the paper (L 45 nm, W 1000 nm, 1e8 s), for comparison only:\n";
  std::cout << "  DF    mu_mV   sigma_mV  p\n";
  for (int i = 0; i < 10; ++i)
    std::cout << "  " << std::fixed << std::setprecision(1) << table4[i][0] << "   " << std::setprecision(2)
              << table4[i][1] << "   " << table4[i][2] << "      " << table3[i] << "\n";
  std::cout << std::defaultfloat;

  if (args.values.count("chi-json")) {
    std::ostringstream text;
    text << bti::chi_square_json(chi) << "\n";
    spice::write_text(args.need("chi-json"), text.str());
  }
  if (args.values.count("json")) {
    nlohmann::json out{{"length_nm", length},
                       {"width_nm", width},
                       {"duty", duty},
                       {"time_s", time_s},
                       {"count", count},
                       {"seed", seed},
                       {"samples_mv", shifts},
                       {"mean_mv", mean},
                       {"sigma_mv", sigma},
                       {"mean_standard_error_mv", mean_error},
                       {"sigma_standard_error_mv", sigma_error},
                       {"moments", {{"trap_count", moments.trap_count},
                                    {"step_mv", moments.step_mv},
                                    {"pbar", moments.mean_capture},
                                    {"mean_mv", moments.mean_mv},
                                    {"sigma_mv", moments.sigma_mv}}},
                       {"chi_square", chi_count == 0 ? nlohmann::json(nullptr)
                                                     : nlohmann::json{{"p_value", chi.p_value},
                                                                      {"phi", chi.phi},
                                                                      {"normal", chi.normal_at_alpha}}}};
    spice::write_text(args.need("json"), out.dump() + "\n");
  }
  return 0;
}

// One flag of a command, for the parser and its help
struct Flag {
  std::string name;
  std::string value;
  std::string help;
  bool required = false;
  bool repeated = false;
};

struct Command {
  std::string name;
  std::string help;
  std::vector<Flag> flags;
  std::function<int(const Arguments&)> run;
};

Flag kit_flag() { return {"kit", "KIT.toml", "kit file (kits/sky130hd.toml); its paths are relative to the working folder", true}; }
Flag corner_flag(const std::string& help = "corner of the kit's limits file (tt)") { return {"corner", "NAME", help, true}; }
Flag workers_flag() { return {"workers", "N", "ngspice runs at once, one thread each (default: every core)"}; }
Flag work_flag(const std::string& folder) { return {"work", "DIR", "run folders (default " + folder + ")"}; }
Flag char_flag() { return {"char", "DIR", "folder of placed models, <DIR>/<corner>/<cell>.json (default build/char)"}; }

std::vector<Command> commands(const std::string& self) {
  return {
      {"characterise", "fit the arc models of a kit's cells at a fresh corner, whole or one phase at a time",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell to fit (default: every cell)", false, true},
        workers_flag(), {"out", "DIR", "model folder (default build/char)"},
        {"work", "DIR", "run folders and phase files (default build/work)"},
        {"devices", "FILE", "device fits (default build/devices/<kit>_<corner>.json)"},
        {"phase", "PHASE", "setup, sweep or assemble (default: all three in one run)"},
        {"related", "PIN", "input pin that a sweep phase runs"}},
       characterise},
      {"jobs", "print the characterisation as independent commands, one a line, phase by phase",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell (default: every cell)", false, true},
        {"phase", "PHASE", "setup, sweep or assemble (default: all three, each under a header line)"},
        {"workers", "N", "workers of each job (default 1)"}, {"out", "DIR", "model folder (default build/char)"},
        {"work", "DIR", "run folders and phase files (default build/work)"},
        {"devices", "FILE", "device fits (default build/devices/<kit>_<corner>.json)"},
        {"jiwear", "PATH", "program that each line runs (default: this one)"}},
       [self](const Arguments& args) { return jobs(args, self); }},
      {"slew-axis", "search the kit's slew axis start over every cell's fastest output transition",
       {kit_flag(), {"write", "yes|no", "write the axis into the kit file (default no)"},
        {"start-ps", "PS", "input slew of the first round (default 1 ps)"}, workers_flag(),
        {"work", "DIR", "run folders (default build/work/slew_axis)"}},
       slew_axis},
      {"axis-check", "check that no cell's output transition at its smallest load lies below the axis start",
       {kit_flag(), workers_flag(), {"work", "DIR", "run folders (default build/work/axis_check)"}}, axis_check},
      {"models", "check the committed models against their inputs and place them with their netlists",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell (default: every cell)", false, true},
        {"refit", "FILE.json", "refitted model to compare with its committed bytes", false, true},
        {"out", "DIR", "where the models are placed (default build/char)"}},
       models},
      {"liberty", "write a corner's Liberty library from the placed models",
       {kit_flag(), corner_flag("corner, fresh or aged"), char_flag(),
        {"pending", "FILE", "pending list whose omitted: rows leave cells out of the aged libraries (signoff/pending)"},
        {"out", "FILE.lib", "library to write", true}},
       liberty},
      {"shifts", "print each transistor's duty and AT-B threshold shift in a cell",
       {kit_flag(), {"cell", "NAME", "cell", true}, {"duty", "DF", "input duty factor, 0 to 1", true},
        {"time", "SECONDS", "stress time in s", true}, {"netlist", "FILE", "netlist (default: the extracted one)"},
        {"json", "FILE", "also write the table as JSON"}},
       shifts},
      {"delay", "fresh and aged delay and slew of one arc, mean and plus and minus 3 sigma",
       {kit_flag(), corner_flag("fresh corner; --duty and --time give the stress"), {"cell", "NAME", "cell", true},
        {"related", "PIN", "input pin of the arc", true}, {"output", "PIN", "output pin of the arc", true},
        {"when", "COND", "state of a non-unate arc, as its Liberty when (!A0&A1)"},
        {"edge", "rise|fall", "edge of the output pin", true}, {"slew-ps", "PS", "input slew in ps", true},
        {"load-ff", "FF", "output load in fF", true}, {"duty", "DF", "input duty factor, 0 to 1", true},
        {"time", "SECONDS", "stress time in s", true}, char_flag(),
        {"pending", "FILE", "pending list; the row of an arc that the aged libraries leave out goes to standard error "
                            "(default signoff/pending)"}},
       delay},
      {"bench", "time the calculator's queries on one thread against one direct ngspice run",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell", true},
        {"related", "PIN", "input pin", true}, {"output", "PIN", "output pin", true},
        {"when", "COND", "state of a non-unate arc, as its Liberty when"},
        {"queries", "N", "queries of each kind", true}, char_flag(), work_flag("build/work/bench")},
       bench},
      {"step-check", "every arc at its chosen time step against the reference step",
       {kit_flag(), corner_flag(), {"cell", "NAME", "cell (default: every cell)", false, true}, workers_flag(),
        char_flag(), work_flag("build/work/step_check")},
       step_check},
      {"unseen", "models against ngspice at random points between grid points, fresh and aged",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell (default: every cell)", false, true},
        {"points", "N", "points a cell", true}, {"seed", "SEED", "seed of the draw", true},
        {"csv", "FILE", "table to write", true}, workers_flag(), char_flag(), work_flag("build/work"),
        {"pending", "FILE", "pending list whose omitted: rows turn a shift miss into a listed miss"}},
       unseen},
      {"knot-check", "one ramp-end knot and both ends of the axes of one arc against direct ngspice runs",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell", true},
        {"arc", "RELATED:OUTPUT[:WHEN]", "arc to check", true}, {"csv", "FILE", "table to write", true},
        workers_flag(), char_flag(), work_flag("build/work")},
       knot_check},
      {"duty-time", "models against ngspice at three DFs and one stress time, with reference shift tables",
       {kit_flag(), corner_flag("fresh corner"), {"cell", "NAME", "cell", true},
        {"arc", "RELATED:OUTPUT[:WHEN]", "arc to check, with the state of a non-unate arc", true, true},
        {"time", "SECONDS", "stress time in s", true},
        {"reference", "DF=FILE", "reference shift table of one DF", true, true},
        {"csv", "FILE", "table to write", true},
        {"pending", "FILE", "pending list: an aged-minus-fresh miss of an arc that it leaves out is listed"},
        workers_flag(), char_flag(), work_flag("build/work")},
       duty_time},
      {"monte-carlo", "calculator sigma against a Monte Carlo of ngspice runs, a seed an arc",
       {kit_flag(), corner_flag("fresh corner"),
        {"arc", "CELL:RELATED:OUTPUT[:WHEN]", "arc (RELATED:OUTPUT with --cell); its seed comes from --seed and its name",
         true, true},
        {"cell", "NAME", "cell of an --arc written RELATED:OUTPUT"}, {"samples", "N", "samples an arc", true},
        {"seed", "BASE", "base seed", true}, {"duty", "DF", "input duty factor, 0 to 1", true},
        {"time", "SECONDS", "stress time in s", true}, {"csv", "FILE", "table to write", true}, workers_flag(),
        char_flag(), work_flag("build/work")},
       monte_carlo},
      {"devices", "alpha-power fits of every device flavour and size that the cells use",
       {kit_flag(), corner_flag("fresh corner"), {"out", "FILE.json", "fits to write", true},
        {"work", "DIR", "run folders (default build/work/devices/<kit>_<corner>)"}, workers_flag()},
       devices},
      {"sample", "draw AT-B threshold shifts of one device, with their moments and a chi-square normality test",
       {{"length", "NM", "gate length in nm", true}, {"width", "NM", "gate width in nm", true},
        {"duty", "DF", "duty factor, 0 to 1", true}, {"time", "SECONDS", "stress time in s", true},
        {"count", "N", "samples", true}, {"seed", "SEED", "seed", true},
        {"chi-count", "N", "samples of the chi-square test, 0 for none (default 1000)"},
        {"json", "FILE", "write the samples and moments"}, {"chi-json", "FILE", "write the chi-square result"}},
       sample},
  };
}

// Appends the command's transient count to the file that JIWEAR_TRANSIENT_LOG names, for the CI budget. A line that
// cannot be written fails the command, because the stage total would miss its transients.
int log_transients(const std::string& command, int status) {
  const char* path = std::getenv("JIWEAR_TRANSIENT_LOG");
  if (!path || !*path) return status;
  std::ofstream file(path, std::ios::app);
  file << command << " " << spice::transient_count() << "\n";
  file.close();
  if (file) return status;
  std::cerr << "jiwear " << command << ": cannot append to the transient log " << path << "\n";
  return status ? status : 1;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"jiwear: fresh and BTI-aged delay, slew and sigma of standard cells, and their Liberty libraries",
               "jiwear"};
  app.require_subcommand(1, 1);
  app.footer("Run jiwear COMMAND --help for a command's flags. Exit status: 0 done, 1 failed run, 2 usage error.");

  // a subcommand a command, every flag taking one value an occurrence
  std::vector<Command> table = commands(argv[0]);
  std::map<std::string, Arguments> arguments;
  for (const auto& command : table) {
    CLI::App* sub = app.add_subcommand(command.name, command.help);
    Arguments& args = arguments[command.name];
    for (const auto& flag : command.flags) {
      CLI::Option* option = sub->add_option("--" + flag.name, args.values[flag.name], flag.help);
      option->type_name(flag.value)->expected(1)->allow_extra_args(false);
      option->multi_option_policy(flag.repeated ? CLI::MultiOptionPolicy::TakeAll : CLI::MultiOptionPolicy::Throw);
      if (flag.required) option->required();
    }
  }

  std::string name = argc > 1 ? argv[1] : "";
  bool known = false;
  for (const auto& command : table) known = known || command.name == name;
  if (!name.empty() && name[0] != '-' && !known) {
    std::cerr << "jiwear: unknown command '" << name << "'\nRun jiwear --help for the commands.\n";
    return 2;
  }
  try {
    app.parse(argc, argv);
  } catch (const CLI::CallForHelp& help) {
    return app.exit(help);
  } catch (const CLI::ParseError& error) {
    std::cerr << (known ? "jiwear " + name : std::string("jiwear")) << ": " << error.what() << "\n"
              << "Run jiwear " << (known ? name + " " : "") << "--help for the flags.\n";
    return 2;
  }

  // the chosen command, with the flags that were given
  const Command* chosen = nullptr;
  for (const auto& command : table)
    if (app.got_subcommand(command.name)) chosen = &command;
  Arguments& args = arguments[chosen->name];
  for (auto value = args.values.begin(); value != args.values.end();)
    value = value->second.empty() ? args.values.erase(value) : std::next(value);

  int status = 0;
  try {
    status = chosen->run(args);
  } catch (const std::invalid_argument& error) {
    std::cerr << "jiwear " << chosen->name << ": " << error.what() << "\n"
              << "Run jiwear " << chosen->name << " --help for the flags.\n";
    status = 2;
  } catch (const std::exception& error) {
    std::cerr << "jiwear " << chosen->name << ": " << error.what() << "\n";
    status = 1;
  }
  return log_transients(chosen->name, status);
}
