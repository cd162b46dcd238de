// jiwear command
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <nlohmann/json.hpp>

#include "jiwear/bti.hpp"
#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/liberty_header.hpp"
#include "jiwear/liberty_writer.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/shifted.hpp"
#include "jiwear/spice.hpp"
#include "jiwear/stress.hpp"

namespace fs = std::filesystem;
using namespace jiwear;

namespace {

const char* usage =
    "usage:\n"
    "  jiwear characterise --kit KIT.toml --corner NAME [--cell NAME]... [--workers N] [--out build/char]\n"
    "  jiwear liberty --kit KIT.toml --corner NAME [--char build/char] --out FILE.lib\n"
    "  jiwear shifts --kit KIT.toml --cell NAME --duty DF --time SECONDS [--netlist FILE] [--json FILE]\n";

struct Arguments {
  std::map<std::string, std::vector<std::string>> values;

  Arguments(int argc, char** argv, int first) {
    for (int i = first; i < argc; ++i) {
      std::string key = argv[i];
      if (key.rfind("--", 0) != 0) throw std::invalid_argument("unexpected argument '" + key + "'");
      if (i + 1 >= argc) throw std::invalid_argument("missing value for " + key);
      values[key.substr(2)].push_back(argv[++i]);
    }
  }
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
  void allow(const std::vector<std::string>& keys) const {
    for (const auto& [key, value] : values) {
      bool known = false;
      for (const auto& allowed : keys) known = known || key == allowed;
      if (!known) throw std::invalid_argument("unknown option --" + key);
    }
  }
};

double parse_number(const std::string& text, const std::string& what) {
  std::size_t used = 0;
  double value;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    throw std::invalid_argument(what + " is not a number: '" + text + "'");
  }
  if (used != text.size()) throw std::invalid_argument(what + " is not a number: '" + text + "'");
  return value;
}

struct ShiftRow {
  const Transistor* device;
  DeviceStress stress;
  bti::ShiftMoments moments;
};

std::vector<ShiftRow> shift_table(const Kit& kit, const CellConfig& cell, const Subcircuit& subcircuit, double duty,
                                  double time_s) {
  std::vector<DeviceStress> stresses = device_stress(subcircuit, kit.supplies, cell.inputs, duty);
  bti::TrapParameters parameters = bti::default_parameters();
  std::vector<ShiftRow> rows;
  for (const auto& device : subcircuit.transistors) {
    const DeviceStress* stress = nullptr;
    for (const auto& entry : stresses)
      if (entry.name == device.name) stress = &entry;
    if (!stress) throw std::runtime_error("no stress for transistor " + device.name);
    rows.push_back({&device, *stress,
                    bti::shift_moments(device.length_nm, device.width_nm, stress->duty, time_s, parameters)});
  }
  return rows;
}

const CornerConfig& fresh_twin(const Kit& kit, const CornerConfig& aged) {
  for (const auto& corner : kit.corners)
    if (!corner.aged() && corner.process == aged.process && corner.vdd == aged.vdd && corner.temp == aged.temp)
      return corner;
  throw std::runtime_error("corner " + aged.name + " has no fresh corner with the same process, supply and temperature");
}

int characterise(const Arguments& args) {
  args.allow({"kit", "corner", "cell", "workers", "out"});
  auto started = std::chrono::steady_clock::now();
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = kit.corner(args.need("corner"));
  int workers = std::stoi(args.get("workers", std::to_string(std::max(1u, std::thread::hardware_concurrency()))));
  std::string out = args.get("out", "build/char");
  std::vector<std::string> names = args.all("cell");
  if (names.empty())
    for (const auto& cell : kit.cells) names.push_back(cell.name);

  CharacteriseOptions options;
  options.workers = workers;
  for (const auto& name : names) {
    const CellConfig& cell = kit.cell(name);
    std::string extracted = kit.path(kit.extracted, name);
    std::cout << "characterise " << name << " at " << corner.name << " from " << extracted << std::endl;
    CellResult result;
    if (!corner.aged()) {
      result = characterise_cell(kit, corner, cell, extracted, extracted, {}, nullptr, options);
    } else {
      // shifts from the AT-B model, applied by alter through gate sources at 0 V
      Subcircuit subcircuit = read_subcircuit(extracted, name, kit.flavours, kit.length_unit);
      std::map<std::string, double> shifts;
      for (const auto& row : shift_table(kit, cell, subcircuit, *corner.bti_duty, *corner.bti_stress_s))
        shifts[row.device->name] = row.moments.mean_mv * 1e-3;
      std::string shifted = (fs::path(out) / corner.name / (name + ".sp")).string();
      write_shifted_netlist(extracted, subcircuit, {}, shifted,
                            "Written by jiwear characterise: gate-series sources at 0 V, set per point by alter.");
      const CornerConfig& fresh = fresh_twin(kit, corner);
      std::string fresh_file = (fs::path(out) / fresh.name / (name + ".json")).string();
      CellResult axes = cell_result_from_json(nlohmann::json::parse(spice::read_text(fresh_file)));
      result = characterise_cell(kit, corner, cell, shifted, extracted, shifts, &axes, options);
    }
    fs::create_directories(fs::path(out) / corner.name);
    std::ofstream file(fs::path(out) / corner.name / (name + ".json"));
    file << to_json(result).dump(1) << "\n";
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "characterise " << kit.name << " " << corner.name << ": " << spice::transient_count() << " transients, "
            << std::fixed << std::setprecision(1) << seconds << " s on " << workers << " workers" << std::endl;
  return 0;
}

int liberty(const Arguments& args) {
  args.allow({"kit", "corner", "char", "out"});
  Kit kit = read_kit(args.need("kit"));
  const CornerConfig& corner = kit.corner(args.need("corner"));
  std::string folder = args.get("char", "build/char");
  LibraryContent content;
  content.name = "jiwear_" + kit.name + "_" + corner.name;
  content.kit = &kit;
  content.corner = &corner;
  content.header = read_liberty_header(kit.process(corner).header);
  for (const auto& cell : kit.cells) {
    std::string file = (fs::path(folder) / corner.name / (cell.name + ".json")).string();
    content.cells.push_back(cell_result_from_json(nlohmann::json::parse(spice::read_text(file))));
    content.areas_um2[cell.name] = lef_cell_area(kit.lef, cell.name);
  }
  std::string out = args.need("out");
  fs::create_directories(fs::path(out).parent_path());
  std::ofstream file(out);
  file << write_liberty(content);
  if (!file) throw std::runtime_error("cannot write " + out);
  std::cout << "wrote " << out << " with " << content.cells.size() << " cells" << std::endl;
  return 0;
}

int shifts(const Arguments& args) {
  args.allow({"kit", "cell", "duty", "time", "netlist", "json"});
  Kit kit = read_kit(args.need("kit"));
  const CellConfig& cell = kit.cell(args.need("cell"));
  double duty = parse_number(args.need("duty"), "--duty");
  double time_s = parse_number(args.need("time"), "--time");
  std::string netlist = args.get("netlist", kit.path(kit.extracted, cell.name));
  Subcircuit subcircuit = read_subcircuit(netlist, cell.name, kit.flavours, kit.length_unit);
  nlohmann::json rows = nlohmann::json::array();
  std::cout << std::left << std::setw(8) << "device" << std::setw(6) << "type" << std::setw(10) << "gate"
            << std::setw(10) << "L_nm" << std::setw(10) << "W_nm" << std::setw(10) << "duty" << std::setw(12) << "pbar"
            << std::setw(12) << "mu_b_mV" << "sigma_b_mV\n";
  for (const auto& row : shift_table(kit, cell, subcircuit, duty, time_s)) {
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
    std::ofstream file(args.need("json"));
    file << nlohmann::json{{"cell", cell.name}, {"duty", duty}, {"time_s", time_s}, {"transistors", rows}}.dump(1)
         << "\n";
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << usage;
    return 2;
  }
  std::string command = argv[1];
  try {
    Arguments args(argc, argv, 2);
    if (command == "characterise") return characterise(args);
    if (command == "liberty") return liberty(args);
    if (command == "shifts") return shifts(args);
    std::cerr << "jiwear: unknown command '" << command << "'\n" << usage;
    return 2;
  } catch (const std::invalid_argument& error) {
    std::cerr << "jiwear " << command << ": " << error.what() << "\n" << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "jiwear " << command << ": " << error.what() << "\n";
    return 1;
  }
}
