// Atomistic trap-based BTI model
#pragma once

#include <cstdint>
#include <vector>

namespace jiwear::bti {

struct TrapParameters {
  double density_per_nm2 = 4e-3;         // D
  double step_coefficient_mv_nm2 = 9e3;  // s
  double tau_low_min_s = 1e-9;           // tau_el range, log-uniform
  double tau_low_max_s = 1e9;
  double capture_low_ratio = 1e4;        // tau_cl / tau_el, fixed
  double emission_high_ratio = 0.0;      // tau_eh / tau_el, fitted to Table 4 (set in bti.cpp)
  double capture_high_ratio = 0.0;       // tau_ch / tau_el, fitted to Table 4 (set in bti.cpp)
};

// The constants that the project uses.
TrapParameters default_parameters();

// PC(t) of one trap, equations 4 to 6.
double capture_probability(double tau_el_s, double duty, double time_s, const TrapParameters& p);

// Mean of PC(t) over the log-uniform tau_el, by quadrature.
double mean_capture_probability(double duty, double time_s, const TrapParameters& p);

struct ShiftMoments {
  double trap_count;        // Nt = L W D
  double step_mv;           // eta = s / (L W)
  double mean_capture;      // p-bar
  double mean_mv;           // Nt eta p-bar
  double sigma_mv;          // eta sqrt(2 Nt p-bar)
};

ShiftMoments shift_moments(double length_nm, double width_nm, double duty, double time_s,
                           const TrapParameters& p);

// Fixed-seed Monte Carlo of the threshold shift of one device, in mV.
std::vector<double> sample_shifts(double length_nm, double width_nm, double duty, double time_s,
                                  std::size_t count, std::uint64_t seed, const TrapParameters& p);

}  // namespace jiwear::bti
