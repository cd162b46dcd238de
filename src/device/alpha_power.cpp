// Alpha-power law fit
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>
#include <unsupported/Eigen/LevenbergMarquardt>

#include "jiwear/device.hpp"

namespace jiwear {

namespace {

constexpr int kMinimumPoints = 4;

// Band edges are compared with this relative slack, because a shifted sweep meets the reference current
// only to ngspice's own precision.
constexpr double kBandSlack = 1e-6;

constexpr int kScanCount = 200;

std::string number(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

// Residuals (model - id) / id with x = (Vth, alpha, ln K)
struct RelativeResidual : Eigen::DenseFunctor<double> {
  const std::vector<double>& vgs;
  const std::vector<double>& id;
  double w_over_l;

  RelativeResidual(const std::vector<double>& vgs_v, const std::vector<double>& id_a, double ratio)
      : Eigen::DenseFunctor<double>(3, static_cast<int>(vgs_v.size())), vgs(vgs_v), id(id_a), w_over_l(ratio) {}

  int operator()(const InputType& x, ValueType& residual) const {
    for (std::size_t i = 0; i < vgs.size(); ++i) {
      double overdrive = vgs[i] - x[0];
      double model = overdrive > 0.0 ? std::exp(x[2]) * w_over_l * std::pow(overdrive, x[1]) : 0.0;
      residual[i] = model / id[i] - 1.0;
    }
    return 0;
  }

  int df(const InputType& x, JacobianType& jacobian) const {
    for (std::size_t i = 0; i < vgs.size(); ++i) {
      double overdrive = vgs[i] - x[0];
      if (overdrive <= 0.0) {
        jacobian.row(i).setZero();
        continue;
      }
      double ratio = std::exp(x[2]) * w_over_l * std::pow(overdrive, x[1]) / id[i];
      jacobian(i, 0) = -ratio * x[1] / overdrive;
      jacobian(i, 1) = ratio * std::log(overdrive);
      jacobian(i, 2) = ratio;
    }
    return 0;
  }
};

// Straight line ln id = c + alpha ln(vgs - vth) through the region, for one trial vth
struct LogLine {
  double alpha, log_k, squares;
};

LogLine log_line(const std::vector<double>& vgs, const std::vector<double>& id, double w_over_l, double vth) {
  double n = double(vgs.size()), su = 0, sy = 0, suu = 0, suy = 0;
  for (std::size_t i = 0; i < vgs.size(); ++i) {
    double u = std::log(vgs[i] - vth), y = std::log(id[i] / w_over_l);
    su += u;
    sy += y;
    suu += u * u;
    suy += u * y;
  }
  double alpha = (n * suy - su * sy) / (n * suu - su * su);
  double log_k = (sy - alpha * su) / n;
  double squares = 0;
  for (std::size_t i = 0; i < vgs.size(); ++i) {
    double miss = log_k + alpha * std::log(vgs[i] - vth) - std::log(id[i] / w_over_l);
    squares += miss * miss;
  }
  return {alpha, log_k, squares};
}

void check_curve(const std::vector<double>& vgs, const std::vector<double>& id, double w_over_l) {
  if (vgs.size() != id.size()) throw std::runtime_error("alpha-power fit: Vgs and Id differ in length");
  if (vgs.size() < 2) throw std::runtime_error("alpha-power fit: fewer than 2 points in the curve");
  if (!std::isfinite(w_over_l) || w_over_l <= 0.0)
    throw std::runtime_error("alpha-power fit: W/L is " + number(w_over_l));
  for (std::size_t i = 0; i < vgs.size(); ++i) {
    if (!std::isfinite(vgs[i]) || !std::isfinite(id[i]))
      throw std::runtime_error("alpha-power fit: non-finite value at point " + std::to_string(i));
    if (id[i] < 0.0)
      throw std::runtime_error("alpha-power fit: negative current " + number(id[i]) + " A at point " +
                               std::to_string(i) + ", magnitudes expected");
    if (i > 0 && vgs[i] <= vgs[i - 1])
      throw std::runtime_error("alpha-power fit: Vgs does not rise at point " + std::to_string(i));
  }
}

}  // namespace

AlphaPowerFit fit_alpha_power(const std::vector<double>& vgs, const std::vector<double>& id, double w_over_l,
                              const CurrentBand& band, int max_evaluations) {
  check_curve(vgs, id, w_over_l);
  double low = band.low_a, high = band.high_a;
  if (!(low > 0.0) || !(high > low) || !std::isfinite(high))
    throw std::runtime_error("alpha-power fit: fit region from " + number(low) + " A to " +
                             number(high) + " A is empty or not positive");

  // curve must rise through the region
  double largest = 0.0;
  for (double current : id) largest = std::max(largest, current);
  if (largest < low * (1.0 - kBandSlack))
    throw std::runtime_error("alpha-power fit: no point above threshold, the largest current " + number(largest) +
                             " A stays below the fit region from " + number(low) + " A");
  if (id.front() >= low * (1.0 - kBandSlack))
    throw std::runtime_error("alpha-power fit: no point above threshold, the current " + number(id.front()) +
                             " A at the first point (Vgs " + number(vgs.front()) +
                             " V) already lies in the fit region from " + number(low) +
                             " A, so the curve does not turn on within the sweep");
  if (largest < high * (1.0 - kBandSlack))
    throw std::runtime_error("alpha-power fit: the largest current " + number(largest) +
                             " A, below the top of the fit region at " + number(high) + " A");

  // points in the region
  std::vector<double> region_vgs, region_id;
  for (std::size_t i = 0; i < vgs.size(); ++i)
    if (id[i] >= low * (1.0 - kBandSlack) && id[i] <= high * (1.0 + kBandSlack)) {
      region_vgs.push_back(vgs[i]);
      region_id.push_back(id[i]);
    }
  int count = static_cast<int>(region_vgs.size());
  if (count < kMinimumPoints)
    throw std::runtime_error("alpha-power fit: " + std::to_string(count) + " points in the fit region from " +
                             number(low) + " A to " + number(high) + " A, at least " +
                             std::to_string(kMinimumPoints) + " needed");

  // start from the best straight line in log space over trial thresholds below the region
  double bottom = region_vgs.front();
  double span = region_vgs.back() - bottom;
  LogLine best{0, 0, std::numeric_limits<double>::infinity()};
  double best_vth = 0;
  for (int k = 0; k < kScanCount; ++k) {
    double depth = span * 1e-3 * std::pow(3e3, double(k) / (kScanCount - 1));
    LogLine line = log_line(region_vgs, region_id, w_over_l, bottom - depth);
    if (std::isfinite(line.squares) && line.squares < best.squares) {
      best = line;
      best_vth = bottom - depth;
    }
  }
  if (!std::isfinite(best.squares)) throw std::runtime_error("alpha-power fit: no starting point found");

  // refine by Levenberg-Marquardt
  RelativeResidual residual(region_vgs, region_id, w_over_l);
  Eigen::LevenbergMarquardt<RelativeResidual> solver(residual);
  solver.setMaxfev(max_evaluations);
  Eigen::VectorXd x(3);
  x << best_vth, best.alpha, best.log_k;
  Eigen::LevenbergMarquardtSpace::Status status = solver.minimize(x);

  // The tolerance statuses mean that no further reduction is possible at machine precision, which is where
  // an exact curve ends.
  bool converged = status == Eigen::LevenbergMarquardtSpace::RelativeReductionTooSmall ||
                   status == Eigen::LevenbergMarquardtSpace::RelativeErrorTooSmall ||
                   status == Eigen::LevenbergMarquardtSpace::RelativeErrorAndReductionTooSmall ||
                   status == Eigen::LevenbergMarquardtSpace::CosinusTooSmall ||
                   status == Eigen::LevenbergMarquardtSpace::FtolTooSmall ||
                   status == Eigen::LevenbergMarquardtSpace::XtolTooSmall ||
                   status == Eigen::LevenbergMarquardtSpace::GtolTooSmall;
  if (!converged)
    throw std::runtime_error("alpha-power fit did not converge (Eigen status " + std::to_string(int(status)) +
                             " after " + std::to_string(solver.nfev()) + " evaluations, limit " +
                             std::to_string(max_evaluations) + ") on " + std::to_string(count) +
                             " points from Vgs " + number(bottom) + " V");
  if (!x.allFinite() || x[1] <= 0.0 || x[0] >= bottom)
    throw std::runtime_error("alpha-power fit ended outside the law: Vth " + number(x[0]) + " V, alpha " +
                             number(x[1]) + ", lowest fitted Vgs " + number(bottom) + " V");

  // rms relative residual
  Eigen::VectorXd misses(count);
  residual(x, misses);
  AlphaPowerFit fit;
  fit.vth_v = x[0];
  fit.alpha = x[1];
  fit.k_a_per_v_alpha = std::exp(x[2]);
  fit.rms_relative = std::sqrt(misses.squaredNorm() / count);
  fit.points = count;
  return fit;
}

AlphaPowerFit fit_alpha_power(const std::vector<double>& vgs, const std::vector<double>& id, double w_over_l,
                              double fit_fraction, int max_evaluations) {
  check_curve(vgs, id, w_over_l);
  if (!(fit_fraction > 0.0 && fit_fraction < 1.0))
    throw std::runtime_error("alpha-power fit: fit fraction " + number(fit_fraction) + " outside (0, 1)");
  double top = id.back();
  if (!(top > 0.0))
    throw std::runtime_error("alpha-power fit: no point above threshold, no current at the last point (Vgs " +
                             number(vgs.back()) + " V)");
  return fit_alpha_power(vgs, id, w_over_l, CurrentBand{fit_fraction * top, top}, max_evaluations);
}

double shift_slope(const std::map<double, double>& vth_by_shift) {
  if (vth_by_shift.size() < 2)
    throw std::runtime_error("shift slope: " + std::to_string(vth_by_shift.size()) +
                             " series source values, at least 2 needed");
  double n = double(vth_by_shift.size()), mean_shift = 0, mean_vth = 0;
  for (const auto& [shift, vth] : vth_by_shift) {
    if (!std::isfinite(shift) || !std::isfinite(vth)) throw std::runtime_error("shift slope: non-finite value");
    mean_shift += shift / n;
    mean_vth += vth / n;
  }
  double product = 0, square = 0;
  for (const auto& [shift, vth] : vth_by_shift) {
    product += (shift - mean_shift) * (vth - mean_vth);
    square += (shift - mean_shift) * (shift - mean_shift);
  }
  return product / square;
}

nlohmann::json to_json(const AlphaPowerFit& fit) {
  return {{"vth_v", fit.vth_v},
          {"alpha", fit.alpha},
          {"k_a_per_v_alpha", fit.k_a_per_v_alpha},
          {"rms_relative", fit.rms_relative},
          {"points", fit.points}};
}

}  // namespace jiwear
