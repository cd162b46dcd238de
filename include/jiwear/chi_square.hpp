// Chi-square normality test
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace jiwear::bti {

struct ChiSquareResult {
  std::size_t samples = 0;
  int classes_k = 0;

  // classes before merging
  std::vector<double> edges;      // k + 1 finite edges, the outer two are the data's min and max
  std::vector<double> centres;
  std::vector<double> counts;
  std::vector<double> expected;   // open-ended first and last class

  // classes after merging, with -inf and +inf at the outer ends
  std::vector<double> counts_merged;
  std::vector<double> expected_merged;
  std::vector<double> merged_lower;
  std::vector<double> merged_upper;

  double mean_binned = 0.0;
  double variance_binned = 0.0;
  int merged_m = 0;
  int phi = 0;
  double chi2 = 0.0;
  double p_value = 0.0;
  bool normal_at_alpha = false;
  double alpha = 0.0;
};

// A run of adjacent classes, first to last inclusive.
struct MergedClass {
  std::size_t first;
  std::size_t last;
  double count;
  double expected;
};

// Classes whose expected count is at most 1 are merged as follows, and the Python reference
// (scripts/chi_square_reference.py) applies the same rule.
//   1. While the first class has E <= 1, merge it into the class above it.
//   2. While the last class has E <= 1, merge it into the class below it.
//   3. If a class still has E <= 1, take the one with the smallest E (the lowest index on a tie)
//      and merge it with whichever neighbour has the smaller E (the lower one on a tie),
//      then go back to step 1.
// Merging stops when every class has E > 1 or a single class is left.
std::vector<MergedClass> merge_classes(const std::vector<double>& counts, const std::vector<double>& expected);

// Steps 2 to 9 of section 2.2 on classes that are already counted. The centres are the
// midpoints of the edges.
ChiSquareResult chi_square_from_classes(const std::vector<std::size_t>& counts, const std::vector<double>& edges,
                                        double alpha = 0.05);

// The whole test of section 2.2, with Sturges classes spanning the samples.
ChiSquareResult chi_square_normality(const std::vector<double>& samples, double alpha = 0.05);

// Classes, estimates and result as JSON text for scripts/chi_square_reference.py.
std::string chi_square_json(const ChiSquareResult& result);

}  // namespace jiwear::bti
