# Tests of the transient budget of a CI stage

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "check_budget.py"


def run(tmp_path, budget_text, log_text, stage="checks"):
    budget = tmp_path / "budget.toml"
    budget.write_text(budget_text)
    log = tmp_path / "transients.log"
    if log_text is not None:
        log.write_text(log_text)
    result = subprocess.run([sys.executable, str(SCRIPT), "--budget", str(budget), "--stage", stage, "--log", str(log)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


BUDGET = "[stage.checks]\ntransients = 1000\n"


def test_count_at_the_budget_passes(tmp_path):
    result = run(tmp_path, BUDGET, "unseen 600\nmonte-carlo 400\n")
    assert result.returncode == 0
    assert "PASS transients checks (budget 1000): 1000" in result.stdout


def test_one_transient_over_the_budget_fails(tmp_path):
    result = run(tmp_path, BUDGET, "unseen 600\nmonte-carlo 401\n")
    assert result.returncode == 1
    assert "FAIL transients checks (budget 1000): 1001" in result.stdout


def test_missing_or_garbled_log_fails(tmp_path):
    assert run(tmp_path, BUDGET, None).returncode == 1
    assert run(tmp_path, BUDGET, "").returncode == 1
    garbled = run(tmp_path, BUDGET, "unseen 600\nmonte-carlo many\n")
    assert garbled.returncode == 1
    assert "line 2" in garbled.stdout


def test_stage_without_a_budget_or_a_garbled_budget_fails(tmp_path):
    assert run(tmp_path, BUDGET, "unseen 6\n", stage="characterisation").returncode == 1
    assert run(tmp_path, "[stage.checks]\ntransients = 'many'\n", "unseen 6\n").returncode == 1
    assert run(tmp_path, "[stage.checks\n", "unseen 6\n").returncode == 1
