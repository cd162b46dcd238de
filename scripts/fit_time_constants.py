#!/usr/bin/env python3
"""Fit of the AT-B time constant ratios to Table 4 of the reference paper."""

import argparse
import json
import math
import sys

import numpy as np
from scipy.optimize import least_squares
from scipy.special import exp1

# Table 4 of "Timing Analysis Considering Process Corner Model and BTI Variability" (section 3.1)
DUTIES = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
TABLE_MEAN_MV = np.array([19.26, 24.88, 27.95, 29.90, 31.22, 32.21, 33.00, 33.57, 34.19, 35.10])
TABLE_SIGMA_MV = np.array([2.81, 3.20, 3.37, 3.49, 3.60, 3.65, 3.65, 3.68, 3.72, 3.78])

# Conditions of Table 4 and constants of Table 1
LENGTH_NM = 45.0
WIDTH_NM = 1000.0
TIME_S = 1e8
DENSITY_PER_NM2 = 4e-3
STEP_COEFFICIENT_MV_NM2 = 9e3
LOG_TAU_MIN = -9.0
LOG_TAU_MAX = 9.0
CAPTURE_LOW_RATIO = 1e4

TRAP_COUNT = LENGTH_NM * WIDTH_NM * DENSITY_PER_NM2
STEP_MV = STEP_COEFFICIENT_MV_NM2 / (LENGTH_NM * WIDTH_NM)


def entire_exponential_integral(u):
    """Ein(u), the integral of (1 - exp(-v)) / v from 0 to u."""
    u = np.asarray(u, dtype=float)
    # Use the series below 1, where E1(u) + ln(u) + gamma cancels badly.
    small = u < 1.0
    result = np.empty_like(u)
    term = u[small].copy()
    series = term.copy()
    for k in range(2, 30):
        term = term * (-u[small]) / k
        series += term / k
    result[small] = series
    large = ~small
    result[large] = exp1(u[large]) + np.log(u[large]) + np.euler_gamma
    return result


def mean_capture_probability(duty, emission_high_ratio, capture_high_ratio, time_s=TIME_S):
    """Mean of PC over log-uniform tau_el, in closed form.

    With every time constant a fixed multiple of tau_el, equation 4 becomes
    PC = c / (c + e) * (1 - exp(-(c + e) t / tau_el)) where c = DF / r_ch + (1 - DF) / r_cl
    and e = DF / r_eh + (1 - DF). Averaging over x = log10(tau_el) turns the bracket
    into the entire exponential integral Ein.
    """
    duty = np.asarray(duty, dtype=float)
    capture = duty / capture_high_ratio + (1.0 - duty) / CAPTURE_LOW_RATIO
    emission = duty / emission_high_ratio + (1.0 - duty)
    rate = (capture + emission) * time_s
    upper = rate * 10.0 ** (-LOG_TAU_MIN)
    lower = rate * 10.0 ** (-LOG_TAU_MAX)
    span = (LOG_TAU_MAX - LOG_TAU_MIN) * math.log(10.0)
    bracket = (entire_exponential_integral(upper) - entire_exponential_integral(lower)) / span
    return capture / (capture + emission) * bracket


def mean_shift_mv(duty, emission_high_ratio, capture_high_ratio):
    return TRAP_COUNT * STEP_MV * mean_capture_probability(duty, emission_high_ratio, capture_high_ratio)


def sigma_shift_mv(duty, emission_high_ratio, capture_high_ratio):
    pbar = mean_capture_probability(duty, emission_high_ratio, capture_high_ratio)
    return STEP_MV * np.sqrt(2.0 * TRAP_COUNT * pbar)


def residuals(log_ratios):
    emission_high_ratio, capture_high_ratio = np.exp(log_ratios)
    return mean_shift_mv(DUTIES, emission_high_ratio, capture_high_ratio) - TABLE_MEAN_MV


def significant(value, digits=4):
    return float(f"{value:.{digits - 1}e}")


def fit():
    # Start from several points so that a local minimum shows up as a spread.
    starts = [(1.0, 0.1), (2.0, 0.05), (5.0, 0.5), (0.5, 0.01)]
    best = None
    for emission_start, capture_start in starts:
        print(f"fit: start tau_eh/tau_el = {emission_start}, tau_ch/tau_el = {capture_start}", flush=True)
        result = least_squares(residuals, np.log([emission_start, capture_start]),
                               method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=20000)
        if not result.success:
            raise RuntimeError(f"least squares did not converge: {result.message}")
        ratios = np.exp(result.x)
        rms = math.sqrt(np.mean(result.fun ** 2))
        print(f"fit:   -> tau_eh/tau_el = {ratios[0]:.6g}, tau_ch/tau_el = {ratios[1]:.6g}, "
              f"rms {rms:.4f} mV", flush=True)
        if best is None or rms < best[1]:
            best = (ratios, rms)

    ratios, rms = best
    return {
        "emission_high_ratio": float(ratios[0]),
        "capture_high_ratio": float(ratios[1]),
        "emission_high_ratio_4sig": significant(ratios[0]),
        "capture_high_ratio_4sig": significant(ratios[1]),
        "rms_mean_mv": rms,
    }


def table(emission_high_ratio, capture_high_ratio):
    rows = []
    for duty, mean_mv, sigma_mv in zip(DUTIES, TABLE_MEAN_MV, TABLE_SIGMA_MV):
        rows.append({
            "duty": float(duty),
            "table_mean_mv": float(mean_mv),
            "model_mean_mv": float(mean_shift_mv(duty, emission_high_ratio, capture_high_ratio)),
            "table_sigma_mv": float(sigma_mv),
            "model_sigma_mv": float(sigma_shift_mv(duty, emission_high_ratio, capture_high_ratio)),
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", metavar="PATH", help="write the fit and the comparison table as JSON")
    args = parser.parse_args(argv)

    print(f"fit: L = {LENGTH_NM:g} nm, W = {WIDTH_NM:g} nm, t = {TIME_S:g} s, "
          f"Nt = {TRAP_COUNT:g}, eta = {STEP_MV:g} mV, tau_cl/tau_el = {CAPTURE_LOW_RATIO:g}", flush=True)
    result = fit()

    # Report with the rounded ratios that the C++ code states.
    emission = result["emission_high_ratio_4sig"]
    capture = result["capture_high_ratio_4sig"]
    rows = table(emission, capture)
    rounded_rms = math.sqrt(np.mean([(row["model_mean_mv"] - row["table_mean_mv"]) ** 2 for row in rows]))
    result["rms_mean_mv_4sig"] = rounded_rms
    result["mean_mv_duty_0"] = float(mean_shift_mv(0.0, emission, capture))
    result["mean_mv_duty_1"] = float(mean_shift_mv(1.0, emission, capture))
    result["rows"] = rows

    print(f"tau_eh/tau_el = {emission:.4g}")
    print(f"tau_ch/tau_el = {capture:.4g}")
    print(f"rms over means = {result['rms_mean_mv']:.4f} mV (rounded ratios {rounded_rms:.4f} mV)")
    print(f"mean at duty 0 = {result['mean_mv_duty_0']:.4f} mV, at duty 1 = {result['mean_mv_duty_1']:.4f} mV")
    print("duty  mean table  mean model  sigma table  sigma model  [mV]")
    for row in rows:
        print(f"{row['duty']:4.1f}  {row['table_mean_mv']:10.2f}  {row['model_mean_mv']:10.2f}  "
              f"{row['table_sigma_mv']:11.2f}  {row['model_sigma_mv']:11.2f}")

    if args.json:
        with open(args.json, "w", encoding="utf-8") as handle:
            json.dump(result, handle, indent=2)
            handle.write("\n")
        print(f"wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
