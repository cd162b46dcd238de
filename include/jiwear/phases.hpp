// Phases of a characterisation and their files
#pragma once

#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/committed.hpp"
#include "jiwear/kit.hpp"

namespace jiwear {

// Writes the shifted netlist of a cell with its gate-series sources at 0 V, which each run sets by alter. The file is
// written afresh on every call, so that a new extraction is never simulated through an old copy.
std::string write_zero_shift_netlist(const Kit& kit, const std::string& cell, const std::string& path);

// Files of one cell's phases under the work folder
struct PhaseFiles {
  std::string folder;
  std::string netlist() const;
  std::string setup() const;
  std::string sweep(const std::string& pin) const;
};

PhaseFiles phase_files(const std::string& work, const CornerConfig& corner, const std::string& cell);

// The statement of a model's first line. It names the run without its phases or workers, so that the job list and
// the built-in runner write the same bytes.
std::string model_command(const Kit& kit, const CornerConfig& corner);

// A setup file holds the setup and the digest of the model inputs that it was made from.
void write_setup_file(const std::string& path, const CellSetup& setup, const std::vector<DigestEntry>& inputs);

struct SetupFile {
  CellSetup setup;
  std::string sha256;  // of the bytes read
};

// Refuses a missing or garbled setup file and one made from other inputs than the current ones.
SetupFile read_setup_file(const std::string& path, const std::vector<DigestEntry>& current);

// A sweep file holds the sweep and the SHA-256 of the setup file that it was made from.
void write_sweep_file(const std::string& path, const CellSweep& sweep, const std::string& setup_sha256);

// Refuses a missing or garbled sweep file and one made from another setup file than the one given.
CellSweep read_sweep_file(const std::string& path, const std::string& setup_path, const SetupFile& setup);

// The phases, each from the files of the phases before it. Every cell's netlist is written afresh by its setup
// phase and by the whole run; the model goes to OUT/<corner>/<cell>.json.
void run_setup_phase(const Kit& kit, const std::string& kit_file, const CornerConfig& corner, const CellConfig& cell,
                     const std::string& work, const CharacteriseOptions& options);
void run_sweep_phase(const Kit& kit, const std::string& kit_file, const CornerConfig& corner, const CellConfig& cell,
                     const std::string& pin, const std::string& work, const std::string& device_fits,
                     const CharacteriseOptions& options);
std::string run_assemble_phase(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                               const CellConfig& cell, const std::string& work, const std::string& device_fits,
                               const std::string& out, const CharacteriseOptions& options);
std::string run_all_phases(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                           const CellConfig& cell, const std::string& work, const std::string& device_fits,
                           const std::string& out, const CharacteriseOptions& options);

}  // namespace jiwear
