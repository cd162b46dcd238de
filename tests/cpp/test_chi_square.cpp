// Chi-square normality test
#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <fstream>
#include <iostream>
#include <limits>
#include <nlohmann/json.hpp>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/chi_square.hpp"

namespace {

using jiwear::bti::chi_square_from_classes;
using jiwear::bti::chi_square_json;
using jiwear::bti::chi_square_normality;
using jiwear::bti::ChiSquareResult;
using jiwear::bti::merge_classes;
using jiwear::bti::MergedClass;

constexpr double kPi = 3.14159265358979323846;

// Draws are built from the raw engine output because the standard distributions
// differ between libraries.
double uniform_open(std::mt19937_64& engine) { return ((engine() >> 11) + 0.5) * 0x1.0p-53; }

double standard_normal(std::mt19937_64& engine) {
  const double radius = std::sqrt(-2.0 * std::log(uniform_open(engine)));
  return radius * std::cos(2.0 * kPi * uniform_open(engine));
}

std::vector<double> normal_samples(std::size_t count, std::uint64_t seed) {
  std::mt19937_64 engine(seed);
  std::vector<double> samples;
  for (std::size_t index = 0; index < count; ++index) samples.push_back(30.0 + 5.0 * standard_normal(engine));
  return samples;
}

std::vector<double> exponential_samples(std::size_t count, std::uint64_t seed) {
  std::mt19937_64 engine(seed);
  std::vector<double> samples;
  for (std::size_t index = 0; index < count; ++index) samples.push_back(-5.0 * std::log(uniform_open(engine)));
  return samples;
}

// Student t with 8 degrees of freedom, whose tails are heavy enough to merge classes at both ends
std::vector<double> student_samples(std::size_t count, std::uint64_t seed) {
  std::mt19937_64 engine(seed);
  std::vector<double> samples;
  for (std::size_t index = 0; index < count; ++index) {
    const double numerator = standard_normal(engine);
    double squares = 0.0;
    for (int degree = 0; degree < 8; ++degree) {
      const double value = standard_normal(engine);
      squares += value * value;
    }
    samples.push_back(30.0 + 5.0 * numerator / std::sqrt(squares / 8.0));
  }
  return samples;
}

struct Span {
  std::size_t first;
  std::size_t last;
};

void expect_groups(const std::vector<MergedClass>& merged, const std::vector<Span>& spans) {
  ASSERT_EQ(merged.size(), spans.size());
  for (std::size_t index = 0; index < spans.size(); ++index) {
    EXPECT_EQ(merged[index].first, spans[index].first) << "group " << index;
    EXPECT_EQ(merged[index].last, spans[index].last) << "group " << index;
  }
}

std::vector<MergedClass> merge_expected(const std::vector<double>& expected) {
  return merge_classes(std::vector<double>(expected.size(), 1.0), expected);
}

void report(const std::string& label, const ChiSquareResult& result) {
  std::cout << "  " << label << ": n " << result.samples << ", k " << result.classes_k << ", m " << result.merged_m
            << ", chi2 " << result.chi2 << ", P " << result.p_value << std::endl;
}

template <typename Call>
std::string failure_of(Call call) {
  try {
    call();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

TEST(ChiSquareMerge, ExpectedCountOfExactlyOneIsMerged) {
  const double above = std::nextafter(1.0, 2.0);

  // lower tail
  expect_groups(merge_expected({1.0, 4.0, 6.0, 4.0, 3.0}), {{0, 1}, {2, 2}, {3, 3}, {4, 4}});
  expect_groups(merge_expected({above, 4.0, 6.0, 4.0, 3.0}), {{0, 0}, {1, 1}, {2, 2}, {3, 3}, {4, 4}});

  // upper tail
  expect_groups(merge_expected({3.0, 4.0, 6.0, 4.0, 1.0}), {{0, 0}, {1, 1}, {2, 2}, {3, 4}});
  expect_groups(merge_expected({3.0, 4.0, 6.0, 4.0, above}), {{0, 0}, {1, 1}, {2, 2}, {3, 3}, {4, 4}});

  // inner class
  expect_groups(merge_expected({3.0, 4.0, 1.0, 4.0, 3.0}), {{0, 0}, {1, 2}, {3, 3}, {4, 4}});
  expect_groups(merge_expected({3.0, 4.0, above, 4.0, 3.0}), {{0, 0}, {1, 1}, {2, 2}, {3, 3}, {4, 4}});
  std::cout << "  E = 1 merged, E = 1 + 1 ulp kept, at both tails and inside" << std::endl;
}

TEST(ChiSquareMerge, BothTailsMergeInward) {
  const auto merged = merge_classes({0.0, 1.0, 2.0, 9.0, 4.0, 2.0, 1.0}, {0.2, 0.5, 3.0, 10.0, 3.0, 0.9, 0.4});
  expect_groups(merged, {{0, 2}, {3, 3}, {4, 4}, {5, 6}});
  EXPECT_DOUBLE_EQ(merged.front().count, 3.0);
  EXPECT_DOUBLE_EQ(merged.front().expected, 3.7);
  EXPECT_DOUBLE_EQ(merged.back().count, 3.0);
  EXPECT_DOUBLE_EQ(merged.back().expected, 1.3);
  std::cout << "  tails 0.2 + 0.5 + 3 and 0.9 + 0.4 merged" << std::endl;
}

TEST(ChiSquareMerge, InnerClassJoinsSmallerNeighbour) {
  expect_groups(merge_expected({5.0, 3.0, 0.5, 2.0, 5.0}), {{0, 0}, {1, 1}, {2, 3}, {4, 4}});
  expect_groups(merge_expected({5.0, 2.0, 0.5, 3.0, 5.0}), {{0, 0}, {1, 2}, {3, 3}, {4, 4}});

  // equal neighbours, the lower one wins
  expect_groups(merge_expected({5.0, 2.0, 0.5, 2.0, 5.0}), {{0, 0}, {1, 2}, {3, 3}, {4, 4}});
  std::cout << "  inner class joins the smaller neighbour, the lower on a tie" << std::endl;
}

TEST(ChiSquareMerge, SmallestInnerClassGoesFirst) {
  // Taking the lowest index first would leave 1.7 and 1.55 as two classes.
  expect_groups(merge_expected({5.0, 0.8, 0.9, 0.6, 0.95, 5.0}), {{0, 0}, {1, 4}, {5, 5}});
  expect_groups(merge_expected({5.0, 0.95, 0.6, 0.9, 0.8, 5.0}), {{0, 0}, {1, 4}, {5, 5}});

  // equal smallest classes, the lower one goes first and joins its right neighbour
  expect_groups(merge_expected({5.0, 0.5, 0.7, 0.5, 0.9, 5.0}), {{0, 0}, {1, 2}, {3, 4}, {5, 5}});
  std::cout << "  smallest inner class merged first, lower index on a tie" << std::endl;
}

TEST(ChiSquareMerge, RefusesMismatchedLists) {
  EXPECT_THROW(merge_classes({1.0, 2.0}, {1.0}), std::invalid_argument);
  EXPECT_THROW(merge_classes({}, {}), std::invalid_argument);
}

TEST(ChiSquareClasses, MatchesWorkedExample) {
  // Classes of width 2 from -5 to 5 with counts 7, 22, 42, 22, 7 (n = 100) give
  //   mean = 0, V = (2 * 7 * 16 + 2 * 22 * 4) / 100 = 4, so sigma = 2
  //   inner limits -3, -1, 1, 3 give Z = -1.5, -0.5, 0.5, 1.5
  //   Phi(-1.5) = 0.0668072, Phi(-0.5) = 0.3085375
  //   p = 0.0668072, 0.2417303, 0.3829249, 0.2417303, 0.0668072
  //   E = 6.68072, 24.17303, 38.29249, 24.17303, 6.68072 (none merged, m = 5)
  //   (f - E)^2 / E = 0.015259, 0.195345, 0.358964, 0.195345, 0.015259
  //   chi2 = 0.780172, phi = 2, P = exp(-chi2 / 2) = exp(-0.390086) = 0.677000
  const auto result = chi_square_from_classes({7, 22, 42, 22, 7}, {-5.0, -3.0, -1.0, 1.0, 3.0, 5.0});
  report("worked example", result);
  EXPECT_EQ(result.samples, 100u);
  EXPECT_NEAR(result.mean_binned, 0.0, 1e-15);
  EXPECT_NEAR(result.variance_binned, 4.0, 1e-14);
  ASSERT_EQ(result.expected.size(), 5u);
  EXPECT_NEAR(result.expected[0], 6.68072, 1e-5);
  EXPECT_NEAR(result.expected[1], 24.17303, 1e-5);
  EXPECT_NEAR(result.expected[2], 38.29249, 1e-5);
  EXPECT_EQ(result.merged_m, 5);
  EXPECT_EQ(result.phi, 2);
  EXPECT_NEAR(result.chi2, 0.780172, 5e-6);
  EXPECT_NEAR(result.p_value, 0.677000, 5e-6);
  EXPECT_NEAR(result.p_value, std::exp(-result.chi2 / 2.0), 1e-14);
  EXPECT_TRUE(result.normal_at_alpha);
  EXPECT_EQ(result.merged_lower.front(), -std::numeric_limits<double>::infinity());
  EXPECT_EQ(result.merged_upper.back(), std::numeric_limits<double>::infinity());
}

TEST(ChiSquareClasses, RefusesBadClasses) {
  EXPECT_NE(failure_of([] { chi_square_from_classes({0, 0, 0, 0}, {0.0, 1.0, 2.0, 3.0, 4.0}); }).find("empty"),
            std::string::npos);
  EXPECT_NE(failure_of([] { chi_square_from_classes({0, 9, 0, 0}, {0.0, 1.0, 2.0, 3.0, 4.0}); }).find("variance"),
            std::string::npos);
  EXPECT_NE(failure_of([] { chi_square_from_classes({1, 2, 3, 4}, {0.0, 1.0, 2.0, 3.0}); }).find("edges"),
            std::string::npos);
  EXPECT_NE(failure_of([] { chi_square_from_classes({1, 2, 3, 4}, {0.0, 1.0, 1.0, 3.0, 4.0}); }).find("rise"),
            std::string::npos);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_NE(failure_of([&] { chi_square_from_classes({1, 2, 3, 4}, {0.0, 1.0, nan, 3.0, 4.0}); }).find("finite"),
            std::string::npos);
}

TEST(ChiSquareSamples, SturgesClassesAndBinning) {
  // k = ceil(log2 n + 1) steps up just past a power of two
  EXPECT_EQ(chi_square_normality(normal_samples(1024, 7)).classes_k, 11);
  EXPECT_EQ(chi_square_normality(normal_samples(1025, 7)).classes_k, 12);

  // Edges 0, 2, 4, 6, 8, where a sample on an inner edge goes up and the maximum stays in the last class.
  const auto result = chi_square_normality({0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0});
  report("edge samples", result);
  EXPECT_EQ(result.classes_k, 4);
  EXPECT_EQ(result.edges, (std::vector<double>{0.0, 2.0, 4.0, 6.0, 8.0}));
  EXPECT_EQ(result.counts, (std::vector<double>{2.0, 2.0, 2.0, 2.0}));
  EXPECT_EQ(result.centres, (std::vector<double>{1.0, 3.0, 5.0, 7.0}));
}

TEST(ChiSquareSamples, LimitsOfTheInput) {
  const std::vector<double> eight = {0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0};
  EXPECT_NO_THROW(chi_square_normality(eight));
  const std::vector<double> seven(eight.begin(), eight.end() - 1);
  EXPECT_NE(failure_of([&] { chi_square_normality(seven); }).find("at least 8 samples"), std::string::npos);

  for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity(),
                     -std::numeric_limits<double>::infinity()}) {
    auto samples = eight;
    samples[3] = bad;
    EXPECT_NE(failure_of([&] { chi_square_normality(samples); }).find("sample 3"), std::string::npos) << bad;
  }

  const std::vector<double> flat(20, 12.5);
  EXPECT_NE(failure_of([&] { chi_square_normality(flat); }).find("variance is zero"), std::string::npos);

  for (double alpha : {0.0, 1.0, std::numeric_limits<double>::quiet_NaN()}) {
    EXPECT_THROW(chi_square_normality(eight, alpha), std::invalid_argument) << alpha;
  }
  std::cout << "  8 samples accepted, 7, non-finite, equal samples and bad alpha refused" << std::endl;
}

TEST(ChiSquareSamples, NoDegreesOfFreedomIsAnError) {
  // Four classes with E = 1.48, 2.52, 2.52, 1.48 are all kept, so phi = 1 and P = erfc(sqrt(chi2 / 2)).
  const auto kept = chi_square_normality({0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0});
  report("phi 1", kept);
  EXPECT_EQ(kept.merged_m, 4);
  EXPECT_EQ(kept.phi, 1);
  EXPECT_NEAR(kept.p_value, std::erfc(std::sqrt(kept.chi2 / 2.0)), 1e-14);

  // The lower tail class (E = 0.31) merges, which leaves m = 3 and phi = 0.
  const auto message = failure_of([] { chi_square_normality({0.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 10.0}); });
  std::cout << "  phi 0: " << message << std::endl;
  EXPECT_NE(message.find("phi = m - 3 = 0"), std::string::npos);
  EXPECT_THROW(chi_square_normality({0.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 10.0}), std::runtime_error);
}

TEST(ChiSquareSamples, SignificanceLevelIsStrict) {
  const auto samples = normal_samples(1000, 1);
  const double p_value = chi_square_normality(samples).p_value;
  EXPECT_FALSE(chi_square_normality(samples, p_value).normal_at_alpha);
  EXPECT_TRUE(chi_square_normality(samples, std::nextafter(p_value, 0.0)).normal_at_alpha);
  std::cout << "  P " << p_value << " rejected at alpha = P, accepted just below" << std::endl;
}

TEST(ChiSquareSamples, MirrorImageAndOrderGiveTheSameResult) {
  const auto samples = student_samples(300, 19);
  const auto result = chi_square_normality(samples);
  report("student t", result);
  ASSERT_GT(result.merged_upper.size(), 2u);
  EXPECT_LT(result.merged_m, result.classes_k);
  EXPECT_LT(result.expected.front(), 1.0);
  EXPECT_LT(result.expected.back(), 1.0);

  std::vector<double> mirrored;
  for (double value : samples) mirrored.push_back(60.0 - value);
  const auto flipped = chi_square_normality(mirrored);
  report("mirror image", flipped);
  EXPECT_EQ(flipped.merged_m, result.merged_m);
  EXPECT_EQ(flipped.counts_merged.size(), result.counts_merged.size());
  for (std::size_t index = 0; index < result.counts_merged.size(); ++index) {
    EXPECT_EQ(flipped.counts_merged[index], result.counts_merged[result.counts_merged.size() - 1 - index]);
  }
  EXPECT_NEAR(flipped.chi2, result.chi2, 1e-10 * result.chi2);
  EXPECT_NEAR(flipped.p_value, result.p_value, 1e-10);

  const std::vector<double> reversed(samples.rbegin(), samples.rend());
  const auto backwards = chi_square_normality(reversed);
  EXPECT_EQ(backwards.counts, result.counts);
  EXPECT_EQ(backwards.chi2, result.chi2);
  EXPECT_EQ(backwards.p_value, result.p_value);
}

TEST(ChiSquareSamples, NormalAcceptedAndExponentialRejected) {
  const auto normal = chi_square_normality(normal_samples(1000, 1));
  report("normal", normal);
  EXPECT_EQ(normal.classes_k, 11);
  EXPECT_TRUE(normal.normal_at_alpha);

  // Even phi has the closed form P = exp(-y) * sum of y^j / j! for j below phi / 2, with y = chi2 / 2.
  const double half = normal.chi2 / 2.0;
  double term = 1.0;
  double series = 0.0;
  for (int power = 0; power < normal.phi / 2; ++power) {
    series += term;
    term *= half / (power + 1);
  }
  ASSERT_EQ(normal.phi % 2, 0);
  EXPECT_NEAR(normal.p_value, std::exp(-half) * series, 1e-13);

  const auto skewed = chi_square_normality(exponential_samples(1000, 1));
  report("exponential", skewed);
  EXPECT_FALSE(skewed.normal_at_alpha);
  EXPECT_LT(skewed.p_value, 1e-6);
}

TEST(ChiSquareJson, CarriesClassesAndOpenEnds) {
  const auto result = chi_square_normality(student_samples(300, 19));
  const auto text = nlohmann::json::parse(chi_square_json(result));
  EXPECT_EQ(text.at("samples").get<std::size_t>(), result.samples);
  EXPECT_EQ(text.at("edges").get<std::vector<double>>(), result.edges);
  EXPECT_EQ(text.at("centres").get<std::vector<double>>(), result.centres);
  EXPECT_EQ(text.at("counts").get<std::vector<double>>(), result.counts);
  EXPECT_EQ(text.at("merged_lower").front().get<std::string>(), "-inf");
  EXPECT_EQ(text.at("merged_upper").back().get<std::string>(), "+inf");
  EXPECT_EQ(text.at("merged_lower")[1].get<double>(), result.merged_lower[1]);
  EXPECT_EQ(text.at("phi").get<int>(), result.phi);
  EXPECT_EQ(text.at("p_value").get<double>(), result.p_value);
  EXPECT_EQ(text.at("normal_at_alpha").get<bool>(), result.normal_at_alpha);
}

TEST(ChiSquareJson, CheckedInCaseMatchesTheCode) {
  // tests/cases/chi_square/student_t_300.json was written by chi_square_json from
  // student_samples(300, 19), so its classes must still give its result.
  const std::string path = std::string(JIWEAR_SOURCE_DIR) + "/tests/cases/chi_square/student_t_300.json";
  std::ifstream file(path);
  ASSERT_TRUE(file) << "cannot open " << path;
  const auto text = nlohmann::json::parse(file);
  const auto result = chi_square_from_classes(text.at("counts").get<std::vector<std::size_t>>(),
                                              text.at("edges").get<std::vector<double>>());
  report("checked-in case", result);
  EXPECT_EQ(result.merged_m, text.at("merged_m").get<int>());
  EXPECT_EQ(result.counts_merged, text.at("counts_merged").get<std::vector<double>>());
  EXPECT_NEAR(result.chi2, text.at("chi2").get<double>(), 1e-12 * result.chi2);
  EXPECT_NEAR(result.p_value, text.at("p_value").get<double>(), 1e-12);
}

}  // namespace
