# Tests of the chi-square reference p-value

import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "chi_square_reference.py"
CASES = ROOT / "tests" / "cases" / "chi_square"

# student_t_300.json and normal_1000.json were written by chi_square_json. The others are
# student_t_300.json with one change each: p_value moved by 1.001e-9 (p_past_bound) or
# 0.999e-9 (p_inside_bound), phi and p_value taken with phi = m - 1 (phi_m_minus_1),
# variance_binned left out (missing_variance), or the text cut short (garbled).

spec = importlib.util.spec_from_file_location("chi_square_reference", SCRIPT)
reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reference)


class Outcome:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def command(capsys):
    """Run the script in this process, which spares a scipy import per call."""
    def call(path):
        code = reference.main([str(path)])
        captured = capsys.readouterr()
        print(captured.out, end="", file=sys.stderr)
        return Outcome(code, captured.out, captured.err)
    return call


def verdict_lines(outcome):
    return [line for line in outcome.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]


def verdict(outcome):
    lines = verdict_lines(outcome)
    assert len(lines) == 1, outcome.stdout
    return lines[0]


def write_case(folder, data, name="case.json"):
    path = folder / name
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


@pytest.mark.parametrize("name, written", [
    ("student_t_300.json", "0.40111146752093191"),
    ("normal_1000.json", "0.38021223320718478"),
])
def test_consistent_cases_pass(command, name, written):
    outcome = command(CASES / name)
    assert outcome.returncode == 0, outcome.stderr
    line = verdict(outcome)
    assert line.startswith(f"PASS chi-square p-value (bound 1e-09): jiwear {written} scipy ")


def test_command_line_exit_codes():
    passed = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "student_t_300.json")], cwd=ROOT,
                            capture_output=True, text=True)
    print(passed.stdout, end="")
    assert passed.returncode == 0, passed.stderr
    failed = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "p_past_bound.json")], cwd=ROOT,
                            capture_output=True, text=True)
    print(failed.stdout, end="")
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1].startswith("FAIL chi-square p-value (bound 1e-09): jiwear ")


def test_p_value_just_past_the_bound_fails(command):
    outcome = command(CASES / "p_past_bound.json")
    assert outcome.returncode == 1
    line = verdict(outcome)
    assert line.startswith("FAIL chi-square p-value (bound 1e-09): jiwear ")
    assert line.endswith(" difference 1.001e-09")


def test_p_value_just_inside_the_bound_passes(command):
    outcome = command(CASES / "p_inside_bound.json")
    assert outcome.returncode == 0, outcome.stderr
    line = verdict(outcome)
    assert line.startswith("PASS chi-square p-value (bound 1e-09): jiwear ")
    assert line.endswith(" difference 9.99e-10")


def test_phi_of_m_minus_one_fails(command):
    outcome = command(CASES / "phi_m_minus_1.json")
    assert outcome.returncode == 1
    assert verdict(outcome).startswith("FAIL chi-square p-value (bound 1e-09): ")
    assert "phi: jiwear 7 scipy 5" in outcome.stdout


def test_variance_with_n_minus_one_fails(command, tmp_path, monkeypatch):
    data = json.loads((CASES / "student_t_300.json").read_text())
    samples = data["samples"]
    binned = reference.binned_moments

    # p-value that a sampler with the n - 1 variance would write
    def sample_moments(centres, counts):
        mean, variance = binned(centres, counts)
        return mean, variance * samples / (samples - 1)
    monkeypatch.setattr(reference, "binned_moments", sample_moments)
    data["p_value"] = reference.reference(data)
    data["normal_at_alpha"] = data["p_value"] > data["alpha"]
    monkeypatch.setattr(reference, "binned_moments", binned)

    outcome = command(write_case(tmp_path, data))
    assert outcome.returncode == 1
    assert verdict(outcome).startswith("FAIL chi-square p-value (bound 1e-09): ")


def test_missing_key_fails(command):
    outcome = command(CASES / "missing_variance.json")
    assert outcome.returncode == 1
    assert "lacks variance_binned" in outcome.stderr
    assert verdict_lines(outcome) == []
    assert "chi-square p-value" not in outcome.stdout


def test_garbled_json_fails(command):
    outcome = command(CASES / "garbled.json")
    assert outcome.returncode == 1
    assert "is not valid JSON" in outcome.stderr
    assert verdict_lines(outcome) == []
    assert "chi-square p-value" not in outcome.stdout


def test_missing_file_fails(command, tmp_path):
    outcome = command(tmp_path / "absent.json")
    assert outcome.returncode == 1
    assert "cannot read" in outcome.stderr
    assert verdict_lines(outcome) == []


@pytest.mark.parametrize("key, value, message", [
    ("counts", [1, 0, 5, 35, 72, 103, 55, 22, 4], "list of 10 entries"),
    ("counts", [1, 0, 5, 35, 72, 103, 55, 22, 4, 4], "add up to 301"),
    ("counts", [1, 0, 5, 35, 72, 103, 55, 22, 4, "3"], "whole number"),
    ("classes_k", 11, "Sturges gives 10"),
    ("merged_m", 9, "reference merge leaves 8"),
    ("p_value", None, "p_value must be a finite number"),
    ("normal_at_alpha", False, "normal_at_alpha"),
])
def test_garbled_fields_fail(command, tmp_path, key, value, message):
    data = json.loads((CASES / "student_t_300.json").read_text())
    data[key] = value
    outcome = command(write_case(tmp_path, data))
    assert outcome.returncode == 1
    assert message in outcome.stderr
    assert verdict_lines(outcome) == []


def test_shifted_centre_fails(command, tmp_path):
    data = json.loads((CASES / "student_t_300.json").read_text())
    data["centres"][4] = math.nextafter(data["centres"][4], math.inf)
    outcome = command(write_case(tmp_path, data))
    assert outcome.returncode == 1
    assert "centres[4]" in outcome.stderr


def test_merged_edges_must_match(command, tmp_path):
    data = json.loads((CASES / "student_t_300.json").read_text())
    data["merged_upper"][-1] = 60.0
    outcome = command(write_case(tmp_path, data))
    assert outcome.returncode == 1
    assert "open end" in outcome.stderr


def spans(expected):
    return reference.merge_classes(expected)


def test_merge_of_exactly_one():
    above = math.nextafter(1.0, 2.0)
    assert spans([1.0, 4.0, 6.0, 4.0, 3.0]) == [(0, 1), (2, 2), (3, 3), (4, 4)]
    assert spans([above, 4.0, 6.0, 4.0, 3.0]) == [(0, 0), (1, 1), (2, 2), (3, 3), (4, 4)]
    assert spans([3.0, 4.0, 6.0, 4.0, 1.0]) == [(0, 0), (1, 1), (2, 2), (3, 4)]
    assert spans([3.0, 4.0, 6.0, 4.0, above]) == [(0, 0), (1, 1), (2, 2), (3, 3), (4, 4)]
    assert spans([3.0, 4.0, 1.0, 4.0, 3.0]) == [(0, 0), (1, 2), (3, 3), (4, 4)]
    assert spans([3.0, 4.0, above, 4.0, 3.0]) == [(0, 0), (1, 1), (2, 2), (3, 3), (4, 4)]


def test_merge_at_both_tails():
    assert spans([0.2, 0.5, 3.0, 10.0, 3.0, 0.9, 0.4]) == [(0, 2), (3, 3), (4, 4), (5, 6)]


def test_merge_of_inner_classes():
    assert spans([5.0, 3.0, 0.5, 2.0, 5.0]) == [(0, 0), (1, 1), (2, 3), (4, 4)]
    assert spans([5.0, 2.0, 0.5, 3.0, 5.0]) == [(0, 0), (1, 2), (3, 3), (4, 4)]
    assert spans([5.0, 2.0, 0.5, 2.0, 5.0]) == [(0, 0), (1, 2), (3, 3), (4, 4)]
    assert spans([5.0, 0.8, 0.9, 0.6, 0.95, 5.0]) == [(0, 0), (1, 4), (5, 5)]
    assert spans([5.0, 0.95, 0.6, 0.9, 0.8, 5.0]) == [(0, 0), (1, 4), (5, 5)]
    assert spans([5.0, 0.5, 0.7, 0.5, 0.9, 5.0]) == [(0, 0), (1, 2), (3, 4), (5, 5)]
