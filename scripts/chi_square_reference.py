#!/usr/bin/env python3
# Reference p-value of the chi-square normality test

import argparse
import json
import math
import sys
from fractions import Fraction

from scipy import stats

# Section 2.2 and Table 2 of "Timing Analysis Considering Process Corner Model and BTI Variability"
MERGE_LIMIT = 1.0
FIXED_PARAMETERS = 3
P_VALUE_BOUND = 1e-9

KEYS = ("samples", "classes_k", "edges", "centres", "counts", "mean_binned", "variance_binned",
        "merged_lower", "merged_upper", "counts_merged", "merged_m", "phi",
        "chi2", "p_value", "alpha", "normal_at_alpha")


class ReferenceError(Exception):
    pass


def progress(message):
    print(f"chi_square_reference: {message}", flush=True)


# Input checks

def real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReferenceError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReferenceError(f"{name} must be a whole number not below zero, got {value!r}")
    return value


def number_list(data, key, length, convert):
    values = data[key]
    if not isinstance(values, list) or len(values) != length:
        raise ReferenceError(f"{key} must be a list of {length} entries, got {values!r}")
    return [convert(value, f"{key}[{index}]") for index, value in enumerate(values)]


def bound_list(data, key, length, open_end, open_index):
    values = data[key]
    if not isinstance(values, list) or len(values) != length:
        raise ReferenceError(f"{key} must be a list of {length} entries, got {values!r}")
    bounds = []
    for index, value in enumerate(values):
        if index == open_index:
            if value != open_end:
                raise ReferenceError(f"{key}[{index}] must be the open end {open_end!r}, got {value!r}")
            bounds.append(-math.inf if open_end == "-inf" else math.inf)
        else:
            bounds.append(real(value, f"{key}[{index}]"))
    return bounds


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise ReferenceError(f"cannot read {path}: {error.strerror}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReferenceError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise ReferenceError(f"{path} must hold a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ReferenceError(f"{path} lacks {', '.join(missing)}")
    return data


def sturges(samples):
    # k = ceil(log2 n + 1), in integers
    return (samples - 1).bit_length() + 1


# Merge rule, the same as merge_classes in src/bti/chi_square.cpp:
#   1. While the first class has E <= 1, merge it into the class above it.
#   2. While the last class has E <= 1, merge it into the class below it.
#   3. If a class still has E <= 1, take the one with the smallest E (the lowest index on a tie)
#      and merge it with whichever neighbour has the smaller E (the lower one on a tie),
#      then go back to step 1.
# Merging stops when every class has E > 1 or a single class is left.
def merge_classes(expected):
    groups = [[index, index, value] for index, value in enumerate(expected)]

    def join(lower):
        groups[lower][1] = groups[lower + 1][1]
        groups[lower][2] += groups[lower + 1][2]
        del groups[lower + 1]

    while True:
        while len(groups) > 1 and groups[0][2] <= MERGE_LIMIT:
            join(0)
        while len(groups) > 1 and groups[-1][2] <= MERGE_LIMIT:
            join(len(groups) - 2)
        small = [index for index, group in enumerate(groups) if group[2] <= MERGE_LIMIT]
        if not small or len(groups) == 1:
            break
        smallest = min(small, key=lambda index: (groups[index][2], index))
        if groups[smallest - 1][2] <= groups[smallest + 1][2]:
            join(smallest - 1)
        else:
            join(smallest)
    return [(first, last) for first, last, _ in groups]


def binned_moments(centres, counts):
    # Table 2 form, evaluated exactly in rationals so the cancellation does not matter
    total = sum(counts)
    first = sum(Fraction(count) * Fraction(centre) for centre, count in zip(centres, counts))
    second = sum(Fraction(count) * Fraction(centre) ** 2 for centre, count in zip(centres, counts))
    mean = first / total
    variance = (total * second - first * first) / (total * total)
    return float(mean), float(variance)


def reference(data):
    samples = whole(data["samples"], "samples")
    classes = whole(data["classes_k"], "classes_k")
    if samples < 1:
        raise ReferenceError("samples must be at least 1")
    if classes != sturges(samples):
        raise ReferenceError(f"classes_k is {classes}, but Sturges gives {sturges(samples)} for {samples} samples")

    # raw classes
    edges = number_list(data, "edges", classes + 1, real)
    for index in range(1, len(edges)):
        if not edges[index] > edges[index - 1]:
            raise ReferenceError(f"edges must rise, edges[{index}] is {edges[index]!r} after {edges[index - 1]!r}")
    counts = number_list(data, "counts", classes, whole)
    if sum(counts) != samples:
        raise ReferenceError(f"counts add up to {sum(counts)}, not to the {samples} samples")
    centres = [(edges[index] + edges[index + 1]) / 2 for index in range(classes)]
    written_centres = number_list(data, "centres", classes, real)
    for index, (centre, written) in enumerate(zip(centres, written_centres)):
        if centre != written:
            raise ReferenceError(f"centres[{index}] is {written!r}, the midpoint of its edges is {centre!r}")
    progress(f"{samples} samples in {classes} classes from {edges[0]:.6g} to {edges[-1]:.6g}")

    # binned estimates
    mean, variance = binned_moments(centres, counts)
    if not variance > 0:
        raise ReferenceError("binned variance is zero")
    sigma = math.sqrt(variance)
    progress(f"binned mean: jiwear {real(data['mean_binned'], 'mean_binned'):.17g} scipy {mean:.17g}")
    progress(f"binned variance: jiwear {real(data['variance_binned'], 'variance_binned'):.17g} "
             f"scipy {variance:.17g}")

    # expected counts with open ends
    limits = [-math.inf] + edges[1:-1] + [math.inf]
    cumulative = stats.norm.cdf(limits, loc=mean, scale=sigma)
    expected = [samples * (cumulative[index + 1] - cumulative[index]) for index in range(classes)]

    # merge and compare with the written classes
    groups = merge_classes(expected)
    merged = len(groups)
    written_merged = whole(data["merged_m"], "merged_m")
    lower = [-math.inf] + [edges[first] for first, _ in groups[1:]]
    upper = [edges[last + 1] for _, last in groups[:-1]] + [math.inf]
    merged_counts = [sum(counts[first:last + 1]) for first, last in groups]
    if written_merged != merged:
        raise ReferenceError(f"merged_m is {written_merged}, the reference merge leaves {merged} classes")
    if bound_list(data, "merged_lower", merged, "-inf", 0) != lower:
        raise ReferenceError(f"merged_lower differs from the reference merge {lower}")
    if bound_list(data, "merged_upper", merged, "+inf", merged - 1) != upper:
        raise ReferenceError(f"merged_upper differs from the reference merge {upper}")
    if number_list(data, "counts_merged", merged, whole) != merged_counts:
        raise ReferenceError(f"counts_merged differs from the reference merge {merged_counts}")
    progress(f"{merged} classes after merging, counts {merged_counts}")

    # statistic on the merged class edges
    merged_expected = [samples * (stats.norm.cdf(high, loc=mean, scale=sigma) -
                                  stats.norm.cdf(low, loc=mean, scale=sigma))
                       for low, high in zip(lower, upper)]
    statistic = sum((count - value) ** 2 / value for count, value in zip(merged_counts, merged_expected))
    phi = merged - FIXED_PARAMETERS
    if phi <= 0:
        raise ReferenceError(f"{merged} classes after merging leave phi = {phi}")
    progress(f"chi2: jiwear {real(data['chi2'], 'chi2'):.17g} scipy {statistic:.17g}, "
             f"phi: jiwear {data['phi']} scipy {phi}")
    return float(stats.chi2.sf(statistic, phi))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recompute the chi-square normality p-value with scipy.")
    parser.add_argument("result", help="JSON written by chi_square_json")
    arguments = parser.parse_args(argv)

    try:
        data = load(arguments.result)
        written = real(data["p_value"], "p_value")
        alpha = real(data["alpha"], "alpha")
        if not 0 < alpha < 1:
            raise ReferenceError(f"alpha must lie in (0, 1), got {alpha!r}")
        if data["normal_at_alpha"] is not (written > alpha):
            raise ReferenceError(f"normal_at_alpha is {data['normal_at_alpha']!r} with p {written!r} "
                                 f"and alpha {alpha!r}")
        expected = reference(data)
    except ReferenceError as error:
        print(f"chi_square_reference: error: {error}", file=sys.stderr, flush=True)
        return 1

    difference = abs(written - expected)
    verdict = "PASS" if difference <= P_VALUE_BOUND else "FAIL"
    print(f"{verdict} chi-square p-value (bound {P_VALUE_BOUND:g}): jiwear {written:.17g} scipy {expected:.17g} "
          f"difference {difference:.4g}", flush=True)
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
