#!/usr/bin/env python3
# Stand-in for jiwear sample

# Use the standard library only, because the stub runs under whichever python3 is on the PATH
import argparse
import json
import math
import os
import random
import sys

DENSITY_PER_NM2 = 4e-3
STEP_COEFFICIENT_MV_NM2 = 9e3
LOG_TAU_LOW, LOG_TAU_HIGH = -9.0, 9.0
CAPTURE_LOW_RATIO, EMISSION_HIGH_RATIO, CAPTURE_HIGH_RATIO = 1e4, 2.228, 0.09155


def capture_probability(tau_el_s, duty, time_s):
    capture = duty / CAPTURE_HIGH_RATIO + (1.0 - duty) / CAPTURE_LOW_RATIO
    emission = duty / EMISSION_HIGH_RATIO + (1.0 - duty)
    return capture / (capture + emission) * -math.expm1(-(capture + emission) * time_s / tau_el_s)


def mean_capture_probability(duty, time_s, points=20001):
    step = (LOG_TAU_HIGH - LOG_TAU_LOW) / (points - 1)
    values = [capture_probability(10.0 ** (LOG_TAU_LOW + index * step), duty, time_s) for index in range(points)]
    return (sum(values) - 0.5 * (values[0] + values[-1])) * step / (LOG_TAU_HIGH - LOG_TAU_LOW)


def poisson(generator, mean):
    limit, count, product = math.exp(-mean), 0, generator.random()
    while product > limit:
        count += 1
        product *= generator.random()
    return count


def main():
    parser = argparse.ArgumentParser()
    if sys.argv[1:2] != ["sample"]:
        print("sample_stub: only the sample command is provided", file=sys.stderr)
        return 2
    for option in ("--length", "--width", "--duty", "--time"):
        parser.add_argument(option, type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--json", required=True)
    arguments = parser.parse_args(sys.argv[2:])

    # Pick the broken output of BTI_STUB_MODE, only at BTI_STUB_DUTY when that is set
    mode = os.environ.get("BTI_STUB_MODE", "good")
    target = os.environ.get("BTI_STUB_DUTY")
    if target is not None and abs(float(target) - arguments.duty) > 1e-9:
        mode = "good"
    if mode == "fail":
        print(f"sample_stub: refusing DF {arguments.duty:g}", file=sys.stderr)
        return 3
    if mode == "nothing":
        return 0

    # Draw the shifts
    area = arguments.length * arguments.width
    trap_count, step_mv = area * DENSITY_PER_NM2, STEP_COEFFICIENT_MV_NM2 / area
    generator = random.Random(arguments.seed)
    samples = []
    for _ in range(arguments.count):
        shift = 0.0
        for _ in range(poisson(generator, trap_count)):
            tau_el_s = 10.0 ** generator.uniform(LOG_TAU_LOW, LOG_TAU_HIGH)
            captured = generator.random() < capture_probability(tau_el_s, arguments.duty, arguments.time)
            step = generator.expovariate(1.0 / step_mv)
            if captured:
                shift += step
        samples.append(shift)

    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    pbar = mean_capture_probability(arguments.duty, arguments.time)
    report = {
        "samples_mv": samples,
        "mean_mv": mean * float(os.environ.get("BTI_STUB_MEAN_FACTOR", "1")) if mode == "mean_off" else mean,
        "sigma_mv": sigma * float(os.environ.get("BTI_STUB_SIGMA_FACTOR", "1")) if mode == "sigma_off" else sigma,
        "moments": {"mean_mv": trap_count * step_mv * pbar,
                    "sigma_mv": step_mv * math.sqrt(2.0 * trap_count * pbar), "pbar": pbar},
    }

    # Break the output as asked
    if mode == "short":
        report["samples_mv"] = samples[:-1]
    elif mode == "nan":
        report["samples_mv"][3] = math.nan
    elif mode == "no_moments":
        del report["moments"]
    elif mode == "population_sigma":
        report["sigma_mv"] = math.sqrt(sum((value - mean) ** 2 for value in samples) / len(samples))
    text = json.dumps(report)
    if mode == "garbled":
        text = text[:len(text) // 2]
    with open(arguments.json, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
