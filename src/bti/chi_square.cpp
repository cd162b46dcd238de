// Chi-square normality test
#include "jiwear/chi_square.hpp"

#include <algorithm>
#include <boost/math/distributions/normal.hpp>
#include <boost/math/special_functions/gamma.hpp>
#include <cmath>
#include <limits>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>
#include <string>

namespace jiwear::bti {

namespace {

constexpr std::size_t kFewestSamples = 8;
constexpr double kMergeLimit = 1.0;

std::string number(double value) {
  std::ostringstream text;
  text.precision(17);
  text << value;
  return text.str();
}

// Sturges, k = ceil(log2 n + 1), in integers so that powers of two are exact
int sturges_classes(std::size_t samples) {
  int bits = 0;
  while ((std::size_t{1} << bits) < samples) ++bits;
  return bits + 1;
}

double lower_tail(double z) {
  if (std::isinf(z)) return z < 0.0 ? 0.0 : 1.0;
  return boost::math::cdf(boost::math::normal_distribution<double>(), z);
}

double upper_tail(double z) {
  if (std::isinf(z)) return z < 0.0 ? 1.0 : 0.0;
  return boost::math::cdf(boost::math::complement(boost::math::normal_distribution<double>(), z));
}

// Take differences in the tail that the class lies in, so far classes keep their precision
double class_probability(double lower_z, double upper_z) {
  if (lower_z >= 0.0) return upper_tail(lower_z) - upper_tail(upper_z);
  return lower_tail(upper_z) - lower_tail(lower_z);
}

void check_alpha(double alpha) {
  if (!(alpha > 0.0 && alpha < 1.0)) {
    throw std::invalid_argument("chi-square: significance level must lie in (0, 1), got " + number(alpha));
  }
}

void merge_pair(std::vector<MergedClass>& classes, std::size_t lower) {
  auto& kept = classes[lower];
  const auto& absorbed = classes[lower + 1];
  kept.last = absorbed.last;
  kept.count += absorbed.count;
  kept.expected += absorbed.expected;
  classes.erase(classes.begin() + static_cast<std::ptrdiff_t>(lower) + 1);
}

}  // namespace

std::vector<MergedClass> merge_classes(const std::vector<double>& counts, const std::vector<double>& expected) {
  if (counts.size() != expected.size() || counts.empty()) {
    throw std::invalid_argument("chi-square: merge needs one expected count per class, got " +
                                std::to_string(counts.size()) + " counts and " + std::to_string(expected.size()) +
                                " expected counts");
  }
  std::vector<MergedClass> classes;
  for (std::size_t index = 0; index < counts.size(); ++index) {
    classes.push_back({index, index, counts[index], expected[index]});
  }

  for (;;) {
    // lower tail inward
    while (classes.size() > 1 && classes.front().expected <= kMergeLimit) merge_pair(classes, 0);

    // upper tail inward
    while (classes.size() > 1 && classes.back().expected <= kMergeLimit) merge_pair(classes, classes.size() - 2);

    // smallest inner class into its smaller neighbour
    std::size_t smallest = classes.size();
    for (std::size_t index = 0; index < classes.size(); ++index) {
      if (classes[index].expected > kMergeLimit) continue;
      if (smallest == classes.size() || classes[index].expected < classes[smallest].expected) smallest = index;
    }
    if (smallest == classes.size() || classes.size() == 1) break;
    const bool into_lower = classes[smallest - 1].expected <= classes[smallest + 1].expected;
    merge_pair(classes, into_lower ? smallest - 1 : smallest);
  }
  return classes;
}

ChiSquareResult chi_square_from_classes(const std::vector<std::size_t>& counts, const std::vector<double>& edges,
                                        double alpha) {
  check_alpha(alpha);
  const std::size_t classes = counts.size();
  if (classes < 2 || edges.size() != classes + 1) {
    throw std::invalid_argument("chi-square: need at least 2 classes and one more edge than classes, got " +
                                std::to_string(classes) + " classes and " + std::to_string(edges.size()) + " edges");
  }
  for (std::size_t index = 0; index < edges.size(); ++index) {
    if (!std::isfinite(edges[index])) {
      throw std::invalid_argument("chi-square: class edge " + std::to_string(index) + " is not finite");
    }
    if (index > 0 && !(edges[index] > edges[index - 1])) {
      throw std::invalid_argument("chi-square: class edges must rise, edge " + std::to_string(index) + " is " +
                                  number(edges[index]) + " after " + number(edges[index - 1]));
    }
  }

  ChiSquareResult result;
  result.alpha = alpha;
  result.classes_k = static_cast<int>(classes);
  result.edges = edges;
  for (std::size_t index = 0; index < classes; ++index) {
    result.centres.push_back(0.5 * (edges[index] + edges[index + 1]));
    result.counts.push_back(static_cast<double>(counts[index]));
    result.samples += counts[index];
  }
  if (result.samples == 0) throw std::invalid_argument("chi-square: every class is empty");
  const double total = static_cast<double>(result.samples);

  // binned mean and variance
  double weighted = 0.0;
  for (std::size_t index = 0; index < classes; ++index) weighted += result.counts[index] * result.centres[index];
  result.mean_binned = weighted / total;

  // Table 2 writes V as (n sum f X^2 - (sum f X)^2) / n^2. The centred sum below is the same
  // quantity without the cancellation that the raw form suffers when the mean is far from zero.
  double squares = 0.0;
  for (std::size_t index = 0; index < classes; ++index) {
    const double offset = result.centres[index] - result.mean_binned;
    squares += result.counts[index] * offset * offset;
  }
  result.variance_binned = squares / total;
  if (!(result.variance_binned > 0.0)) {
    throw std::invalid_argument("chi-square: binned variance is zero, every sample lies in one class");
  }
  const double sigma = std::sqrt(result.variance_binned);

  // standard scores and expected counts, open at both ends
  for (std::size_t index = 0; index < classes; ++index) {
    const double lower_z = index == 0 ? -std::numeric_limits<double>::infinity()
                                      : (edges[index] - result.mean_binned) / sigma;
    const double upper_z = index + 1 == classes ? std::numeric_limits<double>::infinity()
                                                : (edges[index + 1] - result.mean_binned) / sigma;
    result.expected.push_back(total * class_probability(lower_z, upper_z));
  }

  // merge and sum
  const auto merged = merge_classes(result.counts, result.expected);
  for (std::size_t index = 0; index < merged.size(); ++index) {
    const auto& group = merged[index];
    result.counts_merged.push_back(group.count);
    result.expected_merged.push_back(group.expected);
    result.merged_lower.push_back(index == 0 ? -std::numeric_limits<double>::infinity() : edges[group.first]);
    result.merged_upper.push_back(index + 1 == merged.size() ? std::numeric_limits<double>::infinity()
                                                             : edges[group.last + 1]);
    const double difference = group.count - group.expected;
    result.chi2 += difference * difference / group.expected;
  }
  result.merged_m = static_cast<int>(merged.size());

  // degrees of freedom and significance
  result.phi = result.merged_m - 3;
  if (result.phi <= 0) {
    throw std::runtime_error("chi-square: " + std::to_string(result.merged_m) + " classes are left after merging (k = " +
                             std::to_string(classes) + ", n = " + std::to_string(result.samples) +
                             "), so phi = m - 3 = " + std::to_string(result.phi) + " and the test cannot be made");
  }
  result.p_value = boost::math::gamma_q(0.5 * result.phi, 0.5 * result.chi2);
  result.normal_at_alpha = result.p_value > alpha;
  return result;
}

ChiSquareResult chi_square_normality(const std::vector<double>& samples, double alpha) {
  check_alpha(alpha);
  if (samples.size() < kFewestSamples) {
    throw std::invalid_argument("chi-square: need at least " + std::to_string(kFewestSamples) + " samples, got " +
                                std::to_string(samples.size()));
  }
  for (std::size_t index = 0; index < samples.size(); ++index) {
    if (!std::isfinite(samples[index])) {
      throw std::invalid_argument("chi-square: sample " + std::to_string(index) + " is " + number(samples[index]));
    }
  }
  const auto [lowest, highest] = std::minmax_element(samples.begin(), samples.end());
  const double minimum = *lowest;
  const double maximum = *highest;
  if (!(maximum > minimum)) {
    throw std::invalid_argument("chi-square: every sample equals " + number(minimum) + ", so the variance is zero");
  }

  // equal-width Sturges classes from min to max
  const int classes = sturges_classes(samples.size());
  const double width = (maximum - minimum) / classes;
  std::vector<double> edges;
  for (int index = 0; index < classes; ++index) edges.push_back(minimum + index * width);
  edges.push_back(maximum);

  // count, placing each sample by the stored edges so counts and edges agree
  std::vector<std::size_t> counts(static_cast<std::size_t>(classes), 0);
  const std::size_t last = counts.size() - 1;
  for (double value : samples) {
    const double position = std::floor((value - minimum) / width);
    std::size_t index = position <= 0.0 ? 0 : std::min(last, static_cast<std::size_t>(position));
    while (index > 0 && value < edges[index]) --index;
    while (index < last && value >= edges[index + 1]) ++index;
    ++counts[index];
  }
  return chi_square_from_classes(counts, edges, alpha);
}

std::string chi_square_json(const ChiSquareResult& result) {
  // JSON has no infinity, so the open ends are written as the strings "-inf" and "+inf"
  auto bounds = [](const std::vector<double>& values) {
    nlohmann::ordered_json list = nlohmann::ordered_json::array();
    for (double value : values) {
      if (std::isinf(value)) {
        list.push_back(value < 0.0 ? "-inf" : "+inf");
      } else {
        list.push_back(value);
      }
    }
    return list;
  };

  nlohmann::ordered_json counts = nlohmann::ordered_json::array();
  for (double count : result.counts) counts.push_back(static_cast<std::size_t>(count));
  nlohmann::ordered_json counts_merged = nlohmann::ordered_json::array();
  for (double count : result.counts_merged) counts_merged.push_back(static_cast<std::size_t>(count));

  nlohmann::ordered_json text = nlohmann::ordered_json::object();
  text["samples"] = result.samples;
  text["classes_k"] = result.classes_k;
  text["edges"] = result.edges;
  text["centres"] = result.centres;
  text["counts"] = counts;
  text["expected"] = result.expected;
  text["mean_binned"] = result.mean_binned;
  text["variance_binned"] = result.variance_binned;
  text["merged_lower"] = bounds(result.merged_lower);
  text["merged_upper"] = bounds(result.merged_upper);
  text["counts_merged"] = counts_merged;
  text["expected_merged"] = result.expected_merged;
  text["merged_m"] = result.merged_m;
  text["phi"] = result.phi;
  text["chi2"] = result.chi2;
  text["p_value"] = result.p_value;
  text["alpha"] = result.alpha;
  text["normal_at_alpha"] = result.normal_at_alpha;
  return text.dump(2) + "\n";
}

}  // namespace jiwear::bti
