// Transistor thresholds under stress
#pragma once

#include <map>
#include <string>
#include <vector>

#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"

namespace jiwear {

// Threshold shift of one transistor of a cell under a stress, with its sigma from BTI and process
struct TransistorThreshold {
  const Transistor* device;  // into the subcircuit
  double duty;               // device duty
  double mean_v;             // mean BTI shift, 0 without stress
  double bti_sigma_v;        // BTI sigma alone
  double fresh_sigma_v;      // process alone
  double aged_sigma_v;       // process and BTI
};

// Every transistor of the cell at the input duty factor and stress time. An input that is not a port of the
// subcircuit, a duty factor outside [0, 1] and a negative time are refused with std::invalid_argument.
std::vector<TransistorThreshold> transistor_thresholds(const Kit& kit, const CellConfig& cell,
                                                       const Subcircuit& subcircuit, double duty, double time_s);

// Mean shift (V) of every transistor by name
std::map<std::string, double> mean_shifts(const std::vector<TransistorThreshold>& thresholds);

// Fresh or aged threshold sigma (V) of every transistor by name
std::map<std::string, double> threshold_sigmas(const std::vector<TransistorThreshold>& thresholds, bool aged);

}  // namespace jiwear
