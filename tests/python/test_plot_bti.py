# Tests of the BTI plots with a stand-in for jiwear sample

import csv
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "plot_bti.py"
STUB = ROOT / "tests" / "cases" / "bti_plot" / "sample_stub.py"

sys.path.insert(0, str(ROOT / "scripts"))
import fit_time_constants  # noqa: E402
import plot_bti  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class Outcome:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def plot(tmp_path, capsys, monkeypatch):
    """Run the script in this process, which spares a matplotlib import per call."""
    def call(count, mode="good", duty=None, jiwear=STUB, **factors):
        monkeypatch.setenv("BTI_STUB_MODE", mode)
        if duty is not None:
            monkeypatch.setenv("BTI_STUB_DUTY", str(duty))
        for name, value in factors.items():
            monkeypatch.setenv(f"BTI_STUB_{name.upper()}", repr(value))
        print(f"plot_bti with stub mode {mode} at DF {duty}, {count} samples", flush=True)
        code = plot_bti.main(["--jiwear", str(jiwear), "--out", str(tmp_path / "out"),
                              "--work", str(tmp_path / "work"), "--count", str(count), "--seed", "1"])
        captured = capsys.readouterr()
        print(captured.out, captured.err, flush=True)
        return Outcome(code, captured.out, captured.err)
    return call


def summary_rows(path):
    lines = path.read_text().splitlines()
    assert lines[0] == ("# Written by scripts/plot_bti.py from jiwear sample at L 45 nm, W 1000 nm, 1e8 s, "
                        "200 samples, seed 1")
    assert "not calibrated for sky130 or SG13G2" in lines[1] and "no temperature term" in lines[1]
    return list(csv.DictReader(lines[2:]))


def test_plots_and_summary(tmp_path, plot):
    result = plot(200)
    assert result.returncode == 0, result.stderr
    assert "plot_bti: done" in result.stdout

    for name in ("cdf.png", "mean_sigma.png"):
        assert (tmp_path / "out" / name).read_bytes()[:8] == PNG_SIGNATURE

    rows = summary_rows(tmp_path / "out" / "summary.csv")
    assert [row["duty"] for row in rows] == [f"{duty / 10:.1f}" for duty in range(1, 11)]
    assert [float(row["table4_mean_mv"]) for row in rows] == list(fit_time_constants.TABLE_MEAN_MV)
    assert [float(row["table4_sigma_mv"]) for row in rows] == list(fit_time_constants.TABLE_SIGMA_MV)
    assert float(rows[4]["table4_mean_mv"]) == 31.22 and float(rows[9]["table4_sigma_mv"]) == 3.78

    # Each row holds the moments of its own run
    for row in rows:
        data = json.loads((tmp_path / "work" / f"sample_df{row['duty']}.json").read_text())
        samples = np.array(data["samples_mv"])
        assert float(row["sample_mean_mv"]) == pytest.approx(samples.mean(), abs=5e-5)
        assert float(row["sample_sigma_mv"]) == pytest.approx(samples.std(ddof=1), abs=5e-5)
        assert float(row["model_mean_mv"]) == pytest.approx(data["moments"]["mean_mv"], abs=5e-5)
        assert float(row["model_sigma_mv"]) == pytest.approx(data["moments"]["sigma_mv"], abs=5e-5)


def test_population_sigma_is_accepted(plot):
    result = plot(20, mode="population_sigma")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("factor, passes", [(1 + 1.1e-6, False), (1 + 0.9e-6, True),
                                            (1 - 1.1e-6, False), (1 - 0.9e-6, True)])
def test_reported_mean_bound(plot, factor, passes):
    result = plot(20, mode="mean_off", duty=0.1, mean_factor=factor)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "differs from the mean of its samples" in result.stderr


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_reported_sigma_off_fails(plot, factor):
    result = plot(20, mode="sigma_off", duty=0.1, sigma_factor=factor)
    assert result.returncode == 1
    assert "differs from the sigma of its samples" in result.stderr


@pytest.mark.parametrize("mode, message", [
    ("fail", "jiwear sample at DF 0.7 exited with 3: sample_stub: refusing DF 0.7"),
    ("nothing", "sample_df0.7.json does not exist"),
    ("garbled", "sample_df0.7.json does not parse"),
    ("short", "has 19 samples where 20 were asked for"),
    ("nan", "sample 3 is nan, not a finite number"),
    ("no_moments", "sample_df0.7.json has no moments"),
])
def test_bad_run_fails_and_writes_nothing(tmp_path, plot, mode, message):
    result = plot(20, mode=mode, duty=0.7)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_binary_fails(tmp_path, plot):
    result = plot(20, jiwear=tmp_path / "absent")
    assert result.returncode == 1
    assert "absent does not exist" in result.stderr


def test_count_below_two_fails(plot):
    result = plot(1)
    assert result.returncode == 1
    assert "--count 1 is too small" in result.stderr


def test_command_line_exit_code(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--jiwear", str(tmp_path / "absent"),
                             "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 1
    assert result.stderr.startswith("plot_bti: error: jiwear binary ")
