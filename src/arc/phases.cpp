// Phases of a characterisation and their files
#include "jiwear/phases.hpp"

#include <filesystem>
#include <iostream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "jiwear/netlist.hpp"
#include "jiwear/shifted.hpp"
#include "jiwear/spice.hpp"

namespace fs = std::filesystem;
using nlohmann::json;

namespace jiwear {

std::string write_zero_shift_netlist(const Kit& kit, const std::string& cell, const std::string& path) {
  std::string extracted = kit.path(kit.extracted, cell);
  Subcircuit subcircuit = read_subcircuit(extracted, cell, kit.flavours, kit.length_unit);
  if (fs::path(path).has_parent_path()) fs::create_directories(fs::path(path).parent_path());
  write_shifted_netlist(extracted, subcircuit, {}, path,
                        "Written by jiwear: gate-series sources at 0 V, set per point by alter.");
  return path;
}

std::string PhaseFiles::netlist() const { return (fs::path(folder) / "netlist.sp").string(); }
std::string PhaseFiles::setup() const { return (fs::path(folder) / "setup.json").string(); }
std::string PhaseFiles::sweep(const std::string& pin) const {
  return (fs::path(folder) / ("sweep_" + pin + ".json")).string();
}

PhaseFiles phase_files(const std::string& work, const CornerConfig& corner, const std::string& cell) {
  return {(fs::path(work) / corner.name / cell).string()};
}

std::string model_command(const Kit& kit, const CornerConfig& corner) {
  return "jiwear characterise, kit " + kit.name + ", corner " + corner.name;
}

namespace {

json read_phase_json(const std::string& path, std::string& text) {
  if (!fs::exists(path)) throw std::runtime_error(path + " does not exist; its phase has not run");
  text = spice::read_text(path);
  try {
    return json::parse(text);
  } catch (const json::exception& error) {
    throw std::runtime_error(path + " is not JSON: " + error.what());
  }
}

}  // namespace

void write_setup_file(const std::string& path, const CellSetup& setup, const std::vector<DigestEntry>& inputs) {
  json file = to_json(setup);
  file["inputs"] = digest_json(inputs);
  spice::write_text(path, file.dump() + "\n");
}

SetupFile read_setup_file(const std::string& path, const std::vector<DigestEntry>& current) {
  std::string text;
  json file = read_phase_json(path, text);
  if (!file.is_object() || !file.contains("inputs"))
    throw std::runtime_error(path + " names no inputs that it was made from; run its setup phase again");
  std::vector<DigestEntry> inputs = digest_from_json(file["inputs"], path);
  std::vector<std::string> messages = digest_differences(path, inputs, current);
  if (!messages.empty()) {
    std::string message = path + " was made from other inputs than the current ones; run its setup phase again:";
    for (const auto& line : messages) message += "\n  " + line;
    throw std::runtime_error(message);
  }
  SetupFile setup;
  try {
    setup.setup = cell_setup_from_json(file);
  } catch (const std::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
  setup.sha256 = sha256_of_text(text);
  return setup;
}

void write_sweep_file(const std::string& path, const CellSweep& sweep, const std::string& setup_sha256) {
  json file = to_json(sweep);
  file["setup_sha256"] = setup_sha256;
  spice::write_text(path, file.dump() + "\n");
}

CellSweep read_sweep_file(const std::string& path, const std::string& setup_path, const SetupFile& setup) {
  std::string text;
  json file = read_phase_json(path, text);
  auto made_from = file.is_object() ? file.find("setup_sha256") : file.end();
  if (made_from == file.end() || !made_from->is_string())
    throw std::runtime_error(path + " names no setup file that it was made from; run its sweep phase again");
  if (made_from->get<std::string>() != setup.sha256)
    throw std::runtime_error(path + " was made from another " + setup_path + " than the one there now (sha256 " +
                             made_from->get<std::string>().substr(0, 12) + " then, " + setup.sha256.substr(0, 12) +
                             " now); run its sweep phase again");
  try {
    return cell_sweep_from_json(file);
  } catch (const std::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

namespace {

std::string write_model(const Kit& kit, const CornerConfig& corner, const CellResult& result,
                        const std::vector<DigestEntry>& inputs, const std::string& out) {
  std::string path = (fs::path(out) / corner.name / (result.cell + ".json")).string();
  write_committed_model(path, result, inputs, model_command(kit, corner));
  std::cout << "wrote " << path << std::endl;
  return path;
}

}  // namespace

void run_setup_phase(const Kit& kit, const std::string& kit_file, const CornerConfig& corner, const CellConfig& cell,
                     const std::string& work, const CharacteriseOptions& options) {
  PhaseFiles files = phase_files(work, corner, cell.name);
  std::vector<DigestEntry> inputs = model_digest(kit, kit_file, corner, cell.name);
  write_zero_shift_netlist(kit, cell.name, files.netlist());
  CellSetup setup = setup_cell(kit, corner, cell, files.netlist(), kit.path(kit.extracted, cell.name), options);
  write_setup_file(files.setup(), setup, inputs);
  std::cout << "wrote " << files.setup() << std::endl;
}

void run_sweep_phase(const Kit& kit, const std::string& kit_file, const CornerConfig& corner, const CellConfig& cell,
                     const std::string& pin, const std::string& work, const std::string& device_fits,
                     const CharacteriseOptions& options) {
  PhaseFiles files = phase_files(work, corner, cell.name);
  SetupFile setup = read_setup_file(files.setup(), model_digest(kit, kit_file, corner, cell.name));
  CellSweep sweep = sweep_cell(kit, corner, cell, files.netlist(), kit.path(kit.extracted, cell.name), device_fits,
                               setup.setup, {pin}, options);
  write_sweep_file(files.sweep(pin), sweep, setup.sha256);
  std::cout << "wrote " << files.sweep(pin) << std::endl;
}

std::string run_assemble_phase(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                               const CellConfig& cell, const std::string& work, const std::string& device_fits,
                               const std::string& out, const CharacteriseOptions& options) {
  PhaseFiles files = phase_files(work, corner, cell.name);
  std::vector<DigestEntry> inputs = model_digest(kit, kit_file, corner, cell.name);
  SetupFile setup = read_setup_file(files.setup(), inputs);
  std::vector<CellSweep> sweeps;
  for (const auto& pin : cell.inputs) sweeps.push_back(read_sweep_file(files.sweep(pin), files.setup(), setup));
  CellResult result = assemble_cell(kit, corner, cell, files.netlist(), kit.path(kit.extracted, cell.name),
                                    device_fits, setup.setup, sweeps, options);
  return write_model(kit, corner, result, inputs, out);
}

std::string run_all_phases(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                           const CellConfig& cell, const std::string& work, const std::string& device_fits,
                           const std::string& out, const CharacteriseOptions& options) {
  PhaseFiles files = phase_files(work, corner, cell.name);
  std::vector<DigestEntry> inputs = model_digest(kit, kit_file, corner, cell.name);
  write_zero_shift_netlist(kit, cell.name, files.netlist());
  CellResult result = characterise_cell(kit, corner, cell, files.netlist(), kit.path(kit.extracted, cell.name),
                                        device_fits, options);
  return write_model(kit, corner, result, inputs, out);
}

}  // namespace jiwear
