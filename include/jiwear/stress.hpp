// Cell logic and device stress by input-vector enumeration
#pragma once

#include <map>
#include <string>
#include <vector>

#include "jiwear/bti.hpp"
#include "jiwear/netlist.hpp"

namespace jiwear {

struct Supplies {
  std::vector<std::string> power;   // nets tied to VDD (sky130: VPWR VPB, SG13G2: VDD)
  std::vector<std::string> ground;  // nets tied to 0 (sky130: VGND VNB, SG13G2: VSS)
};

// Net level for one input vector: 0, 1, or -1 where the net floats or fights.
using NetLevels = std::map<std::string, int>;

// Switch-level evaluation of a static CMOS cell for one input vector.
NetLevels evaluate_cell(const Subcircuit& cell, const Supplies& supplies,
                        const std::map<std::string, bool>& inputs);

// Probability that each net is high when every input is high with probability duty, independently.
std::map<std::string, double> net_high_probability(const Subcircuit& cell, const Supplies& supplies,
                                                   const std::vector<std::string>& inputs, double duty);

struct DeviceStress {
  std::string name;
  DeviceType type;
  std::string gate;
  double gate_high_probability;
  double duty;  // nMOS: P(gate high); pMOS: 1 - P(gate high)
};

std::vector<DeviceStress> device_stress(const Subcircuit& cell, const Supplies& supplies,
                                        const std::vector<std::string>& inputs, double duty);

// Gate width of a transistor with its multiplier: m fingers in parallel count as one device of m times the width,
// because their width-weighted mean shift has the moments of one device of the total area.
double total_width_nm(const Transistor& device);

// Mean BTI shift and its sigma of every transistor of a cell, at its own device duty.
struct TransistorShift {
  const Transistor* device;  // into the subcircuit
  DeviceStress stress;
  bti::ShiftMoments moments;
};

std::vector<TransistorShift> transistor_shifts(const Subcircuit& cell, const Supplies& supplies,
                                               const std::vector<std::string>& inputs, double duty, double time_s);

// Liberty function of an output, as a minimal sum of products over the inputs.
std::string liberty_function(const Subcircuit& cell, const Supplies& supplies,
                             const std::vector<std::string>& inputs, const std::string& output);

}  // namespace jiwear
