# Sampler acceptance against the scipy reference
import json
import math
import os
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


@pytest.mark.parametrize("duty", [0.1, 1.0])
def test_sample_moments_within_three_standard_errors(duty, tmp_path):
    data = sample(duty, tmp_path)
    pbar = reference_shifts.mean_capture_probability(duty, TIME_S)
    mean_model, sigma_model = reference_shifts.shift_moments(LENGTH_NM, WIDTH_NM, pbar)

    # standard errors of the run itself
    samples = data["samples_mv"]
    assert len(samples) == COUNT
    n = len(samples)
    mean = sum(samples) / n
    m2 = sum((x - mean) ** 2 for x in samples) / n
    m4 = sum((x - mean) ** 4 for x in samples) / n
    sigma = math.sqrt(m2 * n / (n - 1))
    mean_error = sigma / math.sqrt(n)
    sigma_error = sigma * math.sqrt((m4 / m2 ** 2 - 1) / (4 * n))
    print(f"DF {duty}: pbar {pbar:.6f}, mean {mean:.4f} against {mean_model:.4f} mV (3 SE {3 * mean_error:.4f}), "
          f"sigma {sigma:.4f} against {sigma_model:.4f} mV (3 SE {3 * sigma_error:.4f})")
    assert abs(mean - mean_model) <= 3 * mean_error
    assert abs(sigma - sigma_model) <= 3 * sigma_error
    assert data["mean_mv"] == pytest.approx(mean, rel=1e-9)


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
    (["--seed"], "missing value"),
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
