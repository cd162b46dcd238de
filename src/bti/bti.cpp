// Atomistic trap-based BTI model
#include "jiwear/bti.hpp"

#include <array>
#include <cmath>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>

namespace jiwear::bti {

namespace {

constexpr int kGaussOrder = 10;
constexpr double kPanelWidthDecades = 0.05;

std::string number(double value) {
  std::ostringstream text;
  text.precision(17);
  text << value;
  return text.str();
}

bool positive(double value) { return std::isfinite(value) && value > 0.0; }

void check_ratio(double value, const char* name) {
  if (!positive(value)) throw std::invalid_argument(std::string(name) + " must be positive, got " + number(value));
}

void check_parameters(const TrapParameters& p) {
  check_ratio(p.density_per_nm2, "trap density");
  check_ratio(p.step_coefficient_mv_nm2, "step coefficient");
  check_ratio(p.capture_low_ratio, "tau_cl/tau_el");
  check_ratio(p.emission_high_ratio, "tau_eh/tau_el");
  check_ratio(p.capture_high_ratio, "tau_ch/tau_el");
  if (!positive(p.tau_low_min_s) || !positive(p.tau_low_max_s) || p.tau_low_min_s >= p.tau_low_max_s) {
    throw std::invalid_argument("tau_el range must satisfy 0 < min < max, got " + number(p.tau_low_min_s) +
                                " s to " + number(p.tau_low_max_s) + " s");
  }
}

void check_duty(double duty) {
  if (!(duty >= 0.0 && duty <= 1.0)) {
    throw std::invalid_argument("duty factor must lie in [0, 1], got " + number(duty));
  }
}

void check_time(double time_s) {
  if (!(std::isfinite(time_s) && time_s >= 0.0)) {
    throw std::invalid_argument("stress time must be finite and not negative, got " + number(time_s) + " s");
  }
}

void check_size(double length_nm, double width_nm) {
  if (!positive(length_nm)) {
    throw std::invalid_argument("channel length must be positive, got " + number(length_nm) + " nm");
  }
  if (!positive(width_nm)) {
    throw std::invalid_argument("channel width must be positive, got " + number(width_nm) + " nm");
  }
}

// Equations 4 to 6 for arguments that have been checked
double capture_unchecked(double tau_el_s, double duty, double time_s, const TrapParameters& p) {
  const double capture_rate =
      duty / (p.capture_high_ratio * tau_el_s) + (1.0 - duty) / (p.capture_low_ratio * tau_el_s);
  const double emission_rate = duty / (p.emission_high_ratio * tau_el_s) + (1.0 - duty) / tau_el_s;
  const double total_rate = capture_rate + emission_rate;
  return capture_rate / total_rate * -std::expm1(-total_rate * time_s);
}

struct GaussRule {
  std::array<double, kGaussOrder> nodes;
  std::array<double, kGaussOrder> weights;
};

// Find the Gauss-Legendre nodes on [-1, 1] by Newton steps on P_n.
GaussRule make_gauss_rule() {
  GaussRule rule{};
  const double pi = std::acos(-1.0);
  for (int i = 0; i < kGaussOrder; ++i) {
    double x = std::cos(pi * (i + 0.75) / (kGaussOrder + 0.5));
    double derivative = 0.0;
    for (int step = 0; step < 100; ++step) {
      double previous = 1.0;
      double current = x;
      for (int order = 2; order <= kGaussOrder; ++order) {
        const double next = ((2.0 * order - 1.0) * x * current - (order - 1.0) * previous) / order;
        previous = current;
        current = next;
      }
      derivative = kGaussOrder * (x * current - previous) / (x * x - 1.0);
      const double delta = current / derivative;
      x -= delta;
      if (std::abs(delta) < 1e-16) break;
    }
    rule.nodes[i] = x;
    rule.weights[i] = 2.0 / ((1.0 - x * x) * derivative * derivative);
  }
  return rule;
}

const GaussRule& gauss_rule() {
  static const GaussRule rule = make_gauss_rule();
  return rule;
}

// Integrate over [from, to] with equal panels no wider than kPanelWidthDecades.
template <typename Function>
double integrate_panels(Function f, double from, double to) {
  if (to <= from) return 0.0;
  const GaussRule& rule = gauss_rule();
  const int panels = static_cast<int>(std::ceil((to - from) / kPanelWidthDecades));
  const double width = (to - from) / panels;
  double sum = 0.0;
  for (int panel = 0; panel < panels; ++panel) {
    const double centre = from + (panel + 0.5) * width;
    double panel_sum = 0.0;
    for (int i = 0; i < kGaussOrder; ++i) panel_sum += rule.weights[i] * f(centre + 0.5 * width * rule.nodes[i]);
    sum += 0.5 * width * panel_sum;
  }
  return sum;
}

// 53-bit uniform in [0, 1) straight from the engine, so that a seed gives the same draws on every library.
double uniform(std::mt19937_64& engine) {
  return static_cast<double>(engine() >> 11) * 0x1.0p-53;
}

// Draw a Poisson count by Knuth's product method, in chunks small enough that exp(-mean) stays normal.
std::size_t poisson(std::mt19937_64& engine, double mean) {
  constexpr double kChunk = 64.0;
  std::size_t count = 0;
  double remaining = mean;
  while (remaining > 0.0) {
    const double chunk = remaining > kChunk ? kChunk : remaining;
    remaining -= chunk;
    const double limit = std::exp(-chunk);
    double product = 1.0 - uniform(engine);
    while (product > limit) {
      ++count;
      product *= 1.0 - uniform(engine);
    }
  }
  return count;
}

}  // namespace

TrapParameters default_parameters() {
  TrapParameters p;
  // Fitted by scripts/fit_time_constants.py to the means of Table 4, rms 0.31 mV.
  p.emission_high_ratio = 2.228;
  p.capture_high_ratio = 0.09155;
  return p;
}

double capture_probability(double tau_el_s, double duty, double time_s, const TrapParameters& p) {
  check_parameters(p);
  check_duty(duty);
  check_time(time_s);
  if (!positive(tau_el_s)) throw std::invalid_argument("tau_el must be positive, got " + number(tau_el_s) + " s");
  return capture_unchecked(tau_el_s, duty, time_s, p);
}

double mean_capture_probability(double duty, double time_s, const TrapParameters& p) {
  check_parameters(p);
  check_duty(duty);
  check_time(time_s);

  const double low = std::log10(p.tau_low_min_s);
  const double high = std::log10(p.tau_low_max_s);
  auto integrand = [&](double exponent) {
    return capture_unchecked(std::pow(10.0, exponent), duty, time_s, p);
  };

  // Split at log10(t), near where PC falls from its plateau to zero.
  double sum = 0.0;
  const double split = time_s > 0.0 ? std::log10(time_s) : low;
  if (split > low && split < high) {
    sum = integrate_panels(integrand, low, split) + integrate_panels(integrand, split, high);
  } else {
    sum = integrate_panels(integrand, low, high);
  }
  return sum / (high - low);
}

ShiftMoments shift_moments(double length_nm, double width_nm, double duty, double time_s,
                           const TrapParameters& p) {
  check_parameters(p);
  check_size(length_nm, width_nm);
  ShiftMoments moments{};
  moments.trap_count = length_nm * width_nm * p.density_per_nm2;
  moments.step_mv = p.step_coefficient_mv_nm2 / (length_nm * width_nm);
  moments.mean_capture = mean_capture_probability(duty, time_s, p);
  moments.mean_mv = moments.trap_count * moments.step_mv * moments.mean_capture;
  moments.sigma_mv = moments.step_mv * std::sqrt(2.0 * moments.trap_count * moments.mean_capture);
  return moments;
}

std::vector<double> sample_shifts(double length_nm, double width_nm, double duty, double time_s,
                                  std::size_t count, std::uint64_t seed, const TrapParameters& p) {
  check_parameters(p);
  check_size(length_nm, width_nm);
  check_duty(duty);
  check_time(time_s);
  if (count == 0) throw std::invalid_argument("sample count must be at least 1");

  const double trap_count = length_nm * width_nm * p.density_per_nm2;
  const double step_mv = p.step_coefficient_mv_nm2 / (length_nm * width_nm);
  const double low = std::log10(p.tau_low_min_s);
  const double high = std::log10(p.tau_low_max_s);

  std::mt19937_64 engine(seed);
  std::vector<double> shifts;
  shifts.reserve(count);
  for (std::size_t sample = 0; sample < count; ++sample) {
    // Sum the captured steps of this device's traps, equation 1
    const std::size_t traps = poisson(engine, trap_count);
    double shift_mv = 0.0;
    for (std::size_t trap = 0; trap < traps; ++trap) {
      const double tau_el_s = std::pow(10.0, low + (high - low) * uniform(engine));
      const double captured = capture_unchecked(tau_el_s, duty, time_s, p);
      if (uniform(engine) < captured) shift_mv += -step_mv * std::log1p(-uniform(engine));
    }
    shifts.push_back(shift_mv);
  }
  return shifts;
}

}  // namespace jiwear::bti
