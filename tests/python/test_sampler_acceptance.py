# Sampler acceptance against the scipy reference
import json
import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import reference_shifts  # noqa: E402

JIWEAR = Path(os.environ.get("JIWEAR", ROOT / "build" / "cmake" / "jiwear"))
LENGTH_NM = 45.0
WIDTH_NM = 1000.0
TIME_S = 1e8
COUNT = 20000
SEED = 20261219


def jiwear(*arguments):
    if not JIWEAR.exists():
        raise AssertionError(f"jiwear binary not found at {JIWEAR}; build it first or set JIWEAR")
    return subprocess.run([str(JIWEAR), *arguments], capture_output=True, text=True, cwd=ROOT)


def sample(duty, tmp_path, count=COUNT, chi_count=1000):
    out = tmp_path / f"sample_{duty}.json"
    result = jiwear("sample", "--length", str(LENGTH_NM), "--width", str(WIDTH_NM), "--duty", str(duty),
                    "--time", str(TIME_S), "--count", str(count), "--seed", str(SEED), "--chi-count", str(chi_count),
                    "--json", str(out))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return json.loads(out.read_text())


def model_bounds(duty, count):
    """Return (mean, sigma, mean error, sigma error) of the model for a sample of count."""
    pbar = reference_shifts.mean_capture_probability(duty, TIME_S)
    mean_mv, sigma_mv = reference_shifts.shift_moments(LENGTH_NM, WIDTH_NM, pbar)

    # Each trap adds k mu with E[(k mu)^m] = pbar m! eta^m, so the cumulants are Nt pbar m! eta^m
    area_nm2 = LENGTH_NM * WIDTH_NM
    trap_count = area_nm2 * reference_shifts.TRAP_DENSITY_PER_NM2
    step_mv = reference_shifts.STEP_COEFFICIENT_MV_NM2 / area_nm2
    second = trap_count * pbar * 2.0 * step_mv ** 2
    fourth = trap_count * pbar * 24.0 * step_mv ** 4
    assert sigma_mv == pytest.approx(math.sqrt(second), rel=1e-12)

    mean_error = sigma_mv / math.sqrt(count)
    variance_error = math.sqrt((fourth + 2.0 * second ** 2) / count)
    return mean_mv, sigma_mv, mean_error, variance_error / (2.0 * sigma_mv)


def judge(samples, duty):
    """Hold the sample mean and sigma to the model within 3 of the model's standard errors."""
    n = len(samples)
    mean = sum(samples) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (n - 1))
    mean_model, sigma_model, mean_error, sigma_error = model_bounds(duty, n)
    print(f"DF {duty}: mean {mean:.4f} against {mean_model:.4f} mV (3 SE {3 * mean_error:.4f}), "
          f"sigma {sigma:.4f} against {sigma_model:.4f} mV (3 SE {3 * sigma_error:.4f})", flush=True)
    return abs(mean - mean_model) <= 3 * mean_error, abs(sigma - sigma_model) <= 3 * sigma_error


def spread(duty, count, mean_shift=0.0, sigma_factor=1.0):
    """Normal quantiles with the model's moments, moved by mean_shift and scaled by sigma_factor."""
    mean_model, sigma_model, _, _ = model_bounds(duty, count)
    quantiles = [statistics.NormalDist().inv_cdf((index + 0.5) / count) for index in range(count)]
    scale = statistics.stdev(quantiles)
    return [mean_model + mean_shift + sigma_factor * sigma_model * value / scale for value in quantiles]


@pytest.mark.parametrize("duty", [0.1, 1.0])
def test_sample_moments_within_three_standard_errors(duty, tmp_path):
    data = sample(duty, tmp_path)
    samples = data["samples_mv"]
    assert len(samples) == COUNT
    assert judge(samples, duty) == (True, True)
    assert data["mean_mv"] == pytest.approx(sum(samples) / COUNT, rel=1e-9)


@pytest.mark.parametrize("factor", [1.5, 1.0 / 1.5])
def test_wrong_spread_fails_against_the_model(factor):
    # The bound comes from the model, so a sample that spreads too wide cannot widen it
    assert judge(spread(1.0, COUNT), 1.0) == (True, True)
    assert judge(spread(1.0, COUNT, sigma_factor=factor), 1.0) == (True, False)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bounds_just_past_three_standard_errors(sign):
    _, sigma_model, mean_error, sigma_error = model_bounds(1.0, COUNT)
    for margin, passes in ((2.99, True), (3.01, False)):
        moved = spread(1.0, COUNT, mean_shift=sign * margin * mean_error)
        assert judge(moved, 1.0) == (passes, True)
        scaled = spread(1.0, COUNT, sigma_factor=1.0 + sign * margin * sigma_error / sigma_model)
        assert judge(scaled, 1.0) == (True, passes)


def test_unstressed_device_barely_shifts(tmp_path):
    # nearly every sample is zero at duty 0, so the chi-square test is left out of this run
    data = sample(0.0, tmp_path, count=1000, chi_count=0)
    print(f"DF 0: model mean {data['moments']['mean_mv']:.6f} mV")
    assert data["moments"]["mean_mv"] < 0.01
    pbar = reference_shifts.mean_capture_probability(0.0, TIME_S)
    assert 36.0 * pbar < 0.01


@pytest.mark.parametrize("arguments, complaint", [
    (["--duty", "1.5"], "--duty"),
    (["--duty", "-0.01"], "--duty"),
    (["--time", "-1"], "--time"),
    (["--count", "0"], "--count"),
    (["--count", "many"], "--count"),
    (["--seed"], "--seed: 1 required SEED missing"),
])
def test_bad_arguments_fail(arguments, complaint):
    base = {"--length": "45", "--width": "1000", "--duty": "0.5", "--time": "1e8", "--count": "100", "--seed": "1"}
    words = []
    for key, value in base.items():
        if key not in arguments:
            words += [key, value]
    words += arguments
    result = jiwear("sample", *words)
    print(" ".join(words), "->", result.returncode, result.stderr.strip().splitlines()[0])
    assert result.returncode != 0
    assert complaint in result.stderr


def test_missing_length_fails():
    result = jiwear("sample", "--width", "1000", "--duty", "0.5", "--time", "1e8", "--count", "10", "--seed", "1")
    print(result.stderr.strip().splitlines()[0])
    assert result.returncode != 0
    assert "--length" in result.stderr


def test_degenerate_samples_fail_the_chi_square_test():
    result = jiwear("sample", "--length", "45", "--width", "1000", "--duty", "0", "--time", "1e8", "--count", "1000",
                    "--seed", "1")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "phi" in result.stderr
