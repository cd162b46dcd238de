#!/usr/bin/env python3
# BTI shift distributions against Table 4

import argparse
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit_time_constants import (  # noqa: E402
    DUTIES, LENGTH_NM, TABLE_MEAN_MV, TABLE_SIGMA_MV, TIME_S, WIDTH_NM)

# Agreement of jiwear's reported sample moments with the ones recomputed from its samples
MOMENT_RELATIVE_BOUND = 1e-6

TIME_TEXT = f"{TIME_S:.0e}".replace("e+0", "e").replace("e+", "e")

CAVEAT = ("D, s and the time constants come from a high-k 45 nm study and are not calibrated for "
          "sky130 or SG13G2. The model has no temperature term.")


class PlotError(Exception):
    pass


def progress(message):
    print(f"plot_bti: {message}", flush=True)


# Sample runs

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlotError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where} is {value}, not a finite number")
    return float(value)


def close(reported, computed):
    return abs(reported - computed) <= MOMENT_RELATIVE_BOUND * abs(computed)


def read_sample(path, count):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"sample file {path} does not exist")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"sample file {path} does not parse: {error}") from None
    if not isinstance(data, dict):
        raise PlotError(f"sample file {path} is not a JSON object")
    for key in ("samples_mv", "mean_mv", "sigma_mv", "moments"):
        if key not in data:
            raise PlotError(f"sample file {path} has no {key}")

    samples = data["samples_mv"]
    if not isinstance(samples, list):
        raise PlotError(f"sample file {path}: samples_mv is not a list")
    if len(samples) != count:
        raise PlotError(f"sample file {path} has {len(samples)} samples where {count} were asked for")
    samples = np.array([finite(value, f"sample file {path}: sample {index}") for index, value in enumerate(samples)])

    moments = data["moments"]
    if not isinstance(moments, dict):
        raise PlotError(f"sample file {path}: moments is not an object")
    for key in ("mean_mv", "sigma_mv", "pbar"):
        if key not in moments:
            raise PlotError(f"sample file {path}: moments has no {key}")
    model_mean = finite(moments["mean_mv"], f"sample file {path}: moments mean_mv")
    model_sigma = finite(moments["sigma_mv"], f"sample file {path}: moments sigma_mv")
    pbar = finite(moments["pbar"], f"sample file {path}: moments pbar")
    if not 0.0 <= pbar <= 1.0 or model_sigma < 0.0:
        raise PlotError(f"sample file {path}: moments pbar {pbar:g} and sigma {model_sigma:g} mV are impossible")

    # Check the reported moments against the samples themselves
    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    reported_mean = finite(data["mean_mv"], f"sample file {path}: mean_mv")
    reported_sigma = finite(data["sigma_mv"], f"sample file {path}: sigma_mv")
    if not close(reported_mean, mean):
        raise PlotError(f"sample file {path}: mean_mv {reported_mean:.9g} differs from the mean of its samples "
                        f"{mean:.9g} by more than {MOMENT_RELATIVE_BOUND:g} relative")
    # Either the sample or the population estimate of sigma is accepted
    if not (close(reported_sigma, sigma) or close(reported_sigma, float(np.std(samples)))):
        raise PlotError(f"sample file {path}: sigma_mv {reported_sigma:.9g} differs from the sigma of its "
                        f"samples {sigma:.9g} by more than {MOMENT_RELATIVE_BOUND:g} relative")

    return {"samples": samples, "mean": mean, "sigma": sigma, "model_mean": model_mean,
            "model_sigma": model_sigma, "pbar": pbar}


def run_sample(jiwear, duty, count, seed, path):
    path.unlink(missing_ok=True)
    command = [str(jiwear), "sample", "--length", f"{LENGTH_NM:g}", "--width", f"{WIDTH_NM:g}",
               "--duty", f"{duty:g}", "--time", TIME_TEXT, "--count", str(count), "--seed", str(seed),
               "--json", str(path)]
    progress(f"running {' '.join(command)}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"jiwear cannot be started: {error}") from None
    if result.returncode != 0:
        detail = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise PlotError(f"jiwear sample at DF {duty:g} exited with {result.returncode}: "
                        f"{detail[-1] if detail else 'no message'}")
    return read_sample(path, count)


# Outputs

def stamp(figure, count, seed):
    figure.text(0.01, 0.005, f"scripts/plot_bti.py: jiwear sample, L {LENGTH_NM:g} nm, W {WIDTH_NM:g} nm, "
                f"t {TIME_TEXT} s, {count} samples, seed {seed}", fontsize=7, color="0.4")


def plot_cdf(results, path, count, seed):
    figure, axes = plt.subplots(figsize=(7.0, 5.0))
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(results)))
    for (duty, result), colour in zip(results, colours):
        shifts = np.sort(result["samples"])
        probability = np.arange(1, shifts.size + 1) / shifts.size
        axes.step(shifts, probability, where="post", color=colour, label=f"DF {duty:.1f}")
    axes.set_xlabel("Threshold shift ΔVth (mV)")
    axes.set_ylabel("Cumulative probability")
    axes.set_title(f"AT-B threshold shift, L {LENGTH_NM:g} nm, W {WIDTH_NM:g} nm, {TIME_TEXT} s")
    axes.set_ylim(0.0, 1.0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    stamp(figure, count, seed)
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    figure.savefig(path, dpi=120, metadata={"Software": "scripts/plot_bti.py"})
    plt.close(figure)


def plot_moments(results, path, count, seed):
    duties = [duty for duty, _ in results]
    figure, (mean_axes, sigma_axes) = plt.subplots(2, 1, figsize=(7.0, 6.5), sharex=True)
    panels = ((mean_axes, "mean", "model_mean", TABLE_MEAN_MV, "Mean shift (mV)"),
              (sigma_axes, "sigma", "model_sigma", TABLE_SIGMA_MV, "Sigma of shift (mV)"))
    for axes, sample_key, model_key, table, label in panels:
        axes.plot(duties, [result[model_key] for _, result in results], "-", color="C0", label="model moments")
        axes.plot(duties, [result[sample_key] for _, result in results], "o", color="C1", label="jiwear sample")
        axes.plot(DUTIES, table, "s", color="C2", fillstyle="none", label="Table 4 of the paper")
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="lower right")
    sigma_axes.set_xlabel("Duty factor DF")
    mean_axes.set_title(f"AT-B shift moments, L {LENGTH_NM:g} nm, W {WIDTH_NM:g} nm, {TIME_TEXT} s")
    stamp(figure, count, seed)
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    figure.savefig(path, dpi=120, metadata={"Software": "scripts/plot_bti.py"})
    plt.close(figure)


def write_summary(results, path, count, seed):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        handle.write(f"# Written by scripts/plot_bti.py from jiwear sample at L {LENGTH_NM:g} nm, "
                     f"W {WIDTH_NM:g} nm, {TIME_TEXT} s, {count} samples, seed {seed}\n")
        handle.write(f"# {CAVEAT}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["duty", "sample_mean_mv", "sample_sigma_mv", "model_mean_mv", "model_sigma_mv",
                         "table4_mean_mv", "table4_sigma_mv"])
        for (duty, result), table_mean, table_sigma in zip(results, TABLE_MEAN_MV, TABLE_SIGMA_MV):
            writer.writerow([f"{duty:.1f}", f"{result['mean']:.4f}", f"{result['sigma']:.4f}",
                             f"{result['model_mean']:.4f}", f"{result['model_sigma']:.4f}",
                             f"{table_mean:.2f}", f"{table_sigma:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot jiwear's BTI shift samples against Table 4 of the paper.")
    parser.add_argument("--jiwear", default="build/cmake/jiwear", help="jiwear binary")
    parser.add_argument("--out", default="reports/bti", help="folder for the plots and summary.csv")
    parser.add_argument("--work", default="build/bti_samples", help="folder for the sample JSON files")
    parser.add_argument("--count", type=int, default=10000, help="samples per duty factor")
    parser.add_argument("--seed", type=int, default=1, help="seed of every jiwear sample run")
    arguments = parser.parse_args(argv)

    try:
        if arguments.count < 2:
            raise PlotError(f"--count {arguments.count} is too small for a sigma")
        jiwear = Path(arguments.jiwear)
        if not jiwear.is_file():
            raise PlotError(f"jiwear binary {jiwear} does not exist (build it or pass --jiwear)")
        work, out = Path(arguments.work), Path(arguments.out)
        work.mkdir(parents=True, exist_ok=True)

        # Sample every duty factor of Table 4
        results = []
        for duty in DUTIES:
            duty = float(duty)
            result = run_sample(jiwear, duty, arguments.count, arguments.seed, work / f"sample_df{duty:.1f}.json")
            progress(f"DF {duty:.1f}: sample mean {result['mean']:.3f} mV sigma {result['sigma']:.3f} mV, "
                     f"model {result['model_mean']:.3f} mV and {result['model_sigma']:.3f} mV")
            results.append((duty, result))

        # Write the outputs only once every run has been read
        out.mkdir(parents=True, exist_ok=True)
        plot_cdf(results, out / "cdf.png", arguments.count, arguments.seed)
        plot_moments(results, out / "mean_sigma.png", arguments.count, arguments.seed)
        write_summary(results, out / "summary.csv", arguments.count, arguments.seed)
        for name in ("cdf.png", "mean_sigma.png", "summary.csv"):
            progress(f"wrote {out / name}")
    except PlotError as error:
        print(f"plot_bti: error: {error}", file=sys.stderr, flush=True)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
