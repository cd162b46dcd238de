// Kit configuration
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "jiwear/netlist.hpp"
#include "jiwear/stress.hpp"

namespace jiwear {

struct CellConfig {
  std::string name;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
};

struct CornerConfig {
  std::string name;
  std::string process;
  double vdd;
  double temp;
  std::optional<double> bti_duty;      // aged corners only
  std::optional<double> bti_stress_s;
  bool aged() const { return bti_duty.has_value(); }
};

struct ProcessConfig {
  std::string section;  // model library section
  std::string header;   // kit Liberty file whose header is read
};

// Input slew axis of every cell of the kit, in seconds
struct SlewAxis {
  double first_s;
  double last_s;
};

struct Kit {
  std::string name;
  std::string library;
  std::string root;          // repository root, for relative paths
  std::string limits_path;
  LengthUnit length_unit;
  std::string models;
  std::string spiceinit;
  std::string lef;
  std::string extracted;     // pattern with {cell}
  std::map<std::string, std::string> environment;  // [environment], set for every ngspice run of the kit
  Supplies supplies;
  std::vector<Flavour> flavours;
  std::map<std::string, ProcessConfig> processes;
  std::vector<CellConfig> cells;
  std::vector<CornerConfig> corners;  // from the locked limits file
  std::optional<SlewAxis> slew_axis;  // [slew_axis], written by make characterise

  const CornerConfig& corner(const std::string& name) const;
  const CellConfig& cell(const std::string& name) const;
  const ProcessConfig& process(const CornerConfig& corner) const;
  std::string path(const std::string& pattern, const std::string& cell = "") const;
};

// Reads kits/<kit>.toml and the limits file it names. Paths may hold $PDK_ROOT.
Kit read_kit(const std::string& path, const std::string& root = ".");

// Expands $NAME and ${NAME}, from the first map where it holds the name, else from the process environment. An
// unset variable is an error.
std::string expand_environment(const std::string& text, const std::map<std::string, std::string>& first = {});

// Rewrites the kit file with its [slew_axis] block replaced, or appended where it has none, and every other byte kept.
// The note goes in a comment above the block.
void write_slew_axis(const std::string& kit_path, const SlewAxis& axis, const std::string& note);

// The named section of a model library alone, with every path that it includes made absolute. ngspice reads the
// included files of every section of a library that .lib names, so sky130's combined library takes about 10 s a
// deck where its tt section alone takes under 0.5 s.
std::string section_library_text(const std::string& library_path, const std::string& section);

// Writes the corner's section of the kit's library to <work_folder>/models/<kit>/<section>.lib.spice and returns its
// absolute path, so that a run writes it under its own work folder only.
std::string section_library(const Kit& kit, const CornerConfig& corner, const std::string& work_folder);

}  // namespace jiwear
