// Cell netlist model
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jiwear {

enum class DeviceType { nmos, pmos };

// Units of W and L as written in a kit's netlists.
enum class LengthUnit {
  micrometre,  // sky130: numbers in um under .option scale=1.0u
  metre        // SG13G2: SI values such as 130n or 1.3e-07
};

struct Flavour {
  std::string model;  // e.g. sky130_fd_pr__nfet_01v8
  DeviceType type;
};

struct Transistor {
  std::string name;  // instance name as in the netlist, e.g. X5
  std::string drain;
  std::string gate;
  std::string source;
  std::string bulk;
  std::string model;
  DeviceType type;
  double length_nm;
  double width_nm;   // of one device; a multiplier m stands for m such devices in parallel
  int multiplier = 1;
};

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Transistor> transistors;
  std::vector<std::string> lines;  // every line of the body, as read, continuations joined
};

// Reads one .subckt from a SPICE file. Every transistor model must be one of the given flavours.
Subcircuit read_subcircuit(const std::string& path, const std::string& cell,
                           const std::vector<Flavour>& flavours, LengthUnit unit);
Subcircuit parse_subcircuit(const std::string& text, const std::string& cell,
                            const std::vector<Flavour>& flavours, LengthUnit unit);

}  // namespace jiwear
