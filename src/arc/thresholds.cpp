// Transistor thresholds under stress
#include "jiwear/thresholds.hpp"

#include <cmath>

#include "jiwear/characterise.hpp"
#include "jiwear/stress.hpp"

namespace jiwear {

std::vector<TransistorThreshold> transistor_thresholds(const Kit& kit, const CellConfig& cell,
                                                       const Subcircuit& subcircuit, double duty, double time_s) {
  std::vector<TransistorThreshold> thresholds;
  for (const auto& row : transistor_shifts(subcircuit, kit.supplies, cell.inputs, duty, time_s)) {
    // Convert the AT-B moments from mV
    double mean = row.moments.mean_mv * 1e-3;
    double bti_sigma = row.moments.sigma_mv * 1e-3;

    // Add the process sigma in quadrature
    double aged_sigma = std::sqrt(bti_sigma * bti_sigma + process_sigma_v * process_sigma_v);
    thresholds.push_back({row.device, row.stress.duty, mean, bti_sigma, process_sigma_v, aged_sigma});
  }
  return thresholds;
}

std::map<std::string, double> mean_shifts(const std::vector<TransistorThreshold>& thresholds) {
  std::map<std::string, double> shifts;
  for (const auto& row : thresholds) shifts[row.device->name] = row.mean_v;
  return shifts;
}

std::map<std::string, double> threshold_sigmas(const std::vector<TransistorThreshold>& thresholds, bool aged) {
  std::map<std::string, double> sigmas;
  for (const auto& row : thresholds) sigmas[row.device->name] = aged ? row.aged_sigma_v : row.fresh_sigma_v;
  return sigmas;
}

}  // namespace jiwear
