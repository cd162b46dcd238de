// AT-B sampler tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/bti.hpp"

namespace {

using jiwear::bti::TrapParameters;

// Ein(u), the integral of (1 - exp(-v)) / v from 0 to u, from E1(u) = -Ei(-u)
double entire_exponential_integral(double u) {
  const double euler_gamma = 0.57721566490153286061;
  return -std::expint(-u) + std::log(u) + euler_gamma;
}

// Closed form of the mean of PC over x = log10(tau_el) when every time constant is a multiple of tau_el
double closed_form_mean_capture(double duty, double time_s, const TrapParameters& p) {
  const double capture = duty / p.capture_high_ratio + (1.0 - duty) / p.capture_low_ratio;
  const double emission = duty / p.emission_high_ratio + (1.0 - duty);
  const double rate = (capture + emission) * time_s;
  const double upper = rate / p.tau_low_min_s;
  const double lower = rate / p.tau_low_max_s;
  const double span = std::log(p.tau_low_max_s / p.tau_low_min_s);
  return capture / (capture + emission) *
         (entire_exponential_integral(upper) - entire_exponential_integral(lower)) / span;
}

struct SampleMoments {
  double mean;
  double sigma;
};

SampleMoments moments_of(const std::vector<double>& samples) {
  double sum = 0.0;
  for (double value : samples) sum += value;
  const double mean = sum / samples.size();
  double squares = 0.0;
  for (double value : samples) squares += (value - mean) * (value - mean);
  return {mean, std::sqrt(squares / (samples.size() - 1))};
}

void expect_sampler_matches_moments(double duty) {
  const auto p = jiwear::bti::default_parameters();
  const std::size_t count = 20000;
  const auto model = jiwear::bti::shift_moments(45.0, 1000.0, duty, 1e8, p);
  const auto samples = jiwear::bti::sample_shifts(45.0, 1000.0, duty, 1e8, count, 20240611, p);
  ASSERT_EQ(samples.size(), count);
  const auto sample = moments_of(samples);

  // Each trap adds k mu with E[(k mu)^m] = pbar m! eta^m, so the cumulants are Nt pbar m! eta^m.
  const double second_cumulant = model.sigma_mv * model.sigma_mv;
  const double fourth_cumulant = model.trap_count * model.mean_capture * 24.0 * std::pow(model.step_mv, 4);
  const double mean_error = model.sigma_mv / std::sqrt(static_cast<double>(count));
  const double variance_error = std::sqrt((fourth_cumulant + 2.0 * second_cumulant * second_cumulant) / count);
  const double sigma_error = variance_error / (2.0 * model.sigma_mv);

  std::cout << "  duty " << duty << ": sample mean " << sample.mean << " mV, model " << model.mean_mv
            << " mV (standard error " << mean_error << "); sample sigma " << sample.sigma << " mV, model "
            << model.sigma_mv << " mV (standard error " << sigma_error << ")" << std::endl;
  EXPECT_NEAR(sample.mean, model.mean_mv, 3.0 * mean_error);
  EXPECT_NEAR(sample.sigma, model.sigma_mv, 3.0 * sigma_error);
}

}  // namespace

TEST(Bti, FittedRatiosAreStated) {
  const auto p = jiwear::bti::default_parameters();
  EXPECT_DOUBLE_EQ(p.emission_high_ratio, 2.228);
  EXPECT_DOUBLE_EQ(p.capture_high_ratio, 0.09155);
  EXPECT_DOUBLE_EQ(p.capture_low_ratio, 1e4);
  EXPECT_DOUBLE_EQ(p.density_per_nm2, 4e-3);
  EXPECT_DOUBLE_EQ(p.step_coefficient_mv_nm2, 9e3);
}

TEST(Bti, CaptureProbabilityAgainstAHandCalculation) {
  const auto p = jiwear::bti::default_parameters();

  // Duty 1, tau_el = t = 1e8 s: tau_c* = tau_ch = 0.09155e8 s and tau_e* = tau_eh = 2.228e8 s.
  // PC = 2.228 / (2.228 + 0.09155) * (1 - exp(-(1/0.09155 + 1/2.228)))
  //    = 0.96053114 * (1 - exp(-11.371826)) = 0.96053114 * 0.99998848 = 0.96052008
  const double stressed = jiwear::bti::capture_probability(1e8, 1.0, 1e8, p);
  std::cout << "  PC(duty 1) = " << stressed << std::endl;
  EXPECT_NEAR(stressed, 0.96052008, 1e-8);

  // Duty 0, same trap: tau_c* = tau_cl = 1e12 s and tau_e* = tau_el = 1e8 s.
  // PC = 1 / (1e4 + 1) * (1 - exp(-(1 + 1e-4))) = 9.9990001e-5 * 0.63215880 = 6.3209414e-5
  const double relaxed = jiwear::bti::capture_probability(1e8, 0.0, 1e8, p);
  std::cout << "  PC(duty 0) = " << relaxed << std::endl;
  EXPECT_NEAR(relaxed, 6.3209414e-5, 1e-12);

  // Nothing is captured before the stress starts.
  EXPECT_EQ(jiwear::bti::capture_probability(1e8, 1.0, 0.0, p), 0.0);
}

TEST(Bti, MeanCaptureMatchesClosedForm) {
  const auto p = jiwear::bti::default_parameters();
  for (double duty : {0.0, 0.1, 0.5, 0.9, 1.0}) {
    for (double time_s : {1.0, 1e4, 1e8, 1e12}) {
      const double quadrature = jiwear::bti::mean_capture_probability(duty, time_s, p);
      const double closed = closed_form_mean_capture(duty, time_s, p);
      std::cout << "  duty " << duty << ", t " << time_s << " s: pbar " << quadrature << std::endl;
      EXPECT_NEAR(quadrature, closed, 1e-9 * closed) << "duty " << duty << ", t " << time_s << " s";
    }
  }
  EXPECT_EQ(jiwear::bti::mean_capture_probability(0.5, 0.0, p), 0.0);
}

TEST(Bti, MeanShiftAtDutyZeroAndOne) {
  const auto p = jiwear::bti::default_parameters();

  const auto relaxed = jiwear::bti::shift_moments(45.0, 1000.0, 0.0, 1e8, p);
  std::cout << "  duty 0 mean " << relaxed.mean_mv << " mV" << std::endl;
  EXPECT_LT(relaxed.mean_mv, 0.01);
  EXPECT_GT(relaxed.mean_mv, 0.0);

  // Duty 1 at 1e8 s: c = 1/0.09155, e = 1/2.228, (c + e) t = 1.1371826e9 s.
  // pbar = c / (c + e) * (1 + (E1(1.1371826e18) - E1(1.1371826)) / (18 ln 10))
  //      = 0.96053114 * (1 - 0.17512715 / 41.446532) = 0.95647253
  // mean = Nt eta pbar = 36 mV * 0.95647253 = 34.433011 mV
  const auto stressed = jiwear::bti::shift_moments(45.0, 1000.0, 1.0, 1e8, p);
  std::cout << "  duty 1 mean " << stressed.mean_mv << " mV, pbar " << stressed.mean_capture << std::endl;
  EXPECT_NEAR(stressed.mean_capture, 0.95647253, 1e-8);
  EXPECT_NEAR(stressed.mean_mv, 34.433011, 1e-5);

  // The mean does not depend on the device size, because Nt eta = D s.
  const auto small = jiwear::bti::shift_moments(150.0, 650.0, 1.0, 1e8, p);
  EXPECT_NEAR(small.mean_mv, stressed.mean_mv, 1e-9);
}

TEST(Bti, SigmaFormula) {
  const auto p = jiwear::bti::default_parameters();

  // L = 45 nm, W = 1000 nm: Nt = 45000 * 4e-3 = 180, eta = 9e3 / 45000 = 0.2 mV.
  // sigma = eta sqrt(2 Nt pbar) = 0.2 * sqrt(360 * 0.95647253) = 3.7112268 mV
  const auto moments = jiwear::bti::shift_moments(45.0, 1000.0, 1.0, 1e8, p);
  std::cout << "  sigma " << moments.sigma_mv << " mV" << std::endl;
  EXPECT_NEAR(moments.trap_count, 180.0, 1e-9);
  EXPECT_NEAR(moments.step_mv, 0.2, 1e-12);
  EXPECT_NEAR(moments.sigma_mv, 3.7112268, 1e-6);

  // A device with a quarter of the area has twice the sigma.
  const auto quarter = jiwear::bti::shift_moments(45.0, 250.0, 1.0, 1e8, p);
  EXPECT_NEAR(quarter.sigma_mv, 2.0 * moments.sigma_mv, 1e-9);
}

TEST(Bti, SamplerMatchesMomentsAtDutyOne) { expect_sampler_matches_moments(1.0); }

TEST(Bti, SamplerMatchesMomentsAtDutyTenth) { expect_sampler_matches_moments(0.1); }

TEST(Bti, SameSeedGivesSameSamples) {
  const auto p = jiwear::bti::default_parameters();
  const auto first = jiwear::bti::sample_shifts(150.0, 650.0, 0.5, 1e8, 200, 7, p);
  const auto second = jiwear::bti::sample_shifts(150.0, 650.0, 0.5, 1e8, 200, 7, p);
  const auto other = jiwear::bti::sample_shifts(150.0, 650.0, 0.5, 1e8, 200, 8, p);
  EXPECT_EQ(first, second);
  EXPECT_NE(first, other);
}

TEST(Bti, InvalidArgumentsThrow) {
  const auto p = jiwear::bti::default_parameters();
  const double below_zero = std::nextafter(0.0, -1.0);
  const double above_one = std::nextafter(1.0, 2.0);

  // Duty just outside [0, 1]
  EXPECT_THROW(jiwear::bti::capture_probability(1.0, below_zero, 1e8, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::capture_probability(1.0, above_one, 1e8, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::mean_capture_probability(above_one, 1e8, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::sample_shifts(45.0, 1000.0, below_zero, 1e8, 10, 1, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::capture_probability(1.0, std::nan(""), 1e8, p), std::invalid_argument);

  // Negative time
  EXPECT_THROW(jiwear::bti::mean_capture_probability(0.5, below_zero, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::shift_moments(45.0, 1000.0, 0.5, -1.0, p), std::invalid_argument);

  // Size not positive
  EXPECT_THROW(jiwear::bti::shift_moments(0.0, 1000.0, 0.5, 1e8, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::shift_moments(45.0, 0.0, 0.5, 1e8, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::sample_shifts(-45.0, 1000.0, 0.5, 1e8, 10, 1, p), std::invalid_argument);
  EXPECT_THROW(jiwear::bti::sample_shifts(45.0, below_zero, 0.5, 1e8, 10, 1, p), std::invalid_argument);

  // No samples
  EXPECT_THROW(jiwear::bti::sample_shifts(45.0, 1000.0, 0.5, 1e8, 0, 1, p), std::invalid_argument);

  // Time constants that were never set
  TrapParameters unset{};
  EXPECT_THROW(jiwear::bti::mean_capture_probability(0.5, 1e8, unset), std::invalid_argument);

  // The limits themselves are accepted.
  EXPECT_NO_THROW(jiwear::bti::mean_capture_probability(0.0, 0.0, p));
  EXPECT_NO_THROW(jiwear::bti::mean_capture_probability(1.0, 1e8, p));
  EXPECT_NO_THROW(jiwear::bti::sample_shifts(45.0, 1000.0, 1.0, 0.0, 1, 1, p));

  // The message names the value.
  try {
    jiwear::bti::shift_moments(45.0, 1000.0, 1.5, 1e8, p);
    ADD_FAILURE() << "duty 1.5 was accepted";
  } catch (const std::invalid_argument& error) {
    EXPECT_NE(std::string(error.what()).find("1.5"), std::string::npos) << error.what();
  }
}
