# Time constant fit against the ratios stated in the C++ sampler
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "fit_time_constants.py"
SOURCE = ROOT / "src" / "bti" / "bti.cpp"

sys.path.insert(0, str(SCRIPT.parent))
import fit_time_constants  # noqa: E402

NUMBER = r"([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"


def stated_ratio(text, field):
    matches = re.findall(rf"\.{field}\s*=\s*{NUMBER}\s*;", text)
    if len(matches) != 1:
        raise ValueError(f"expected exactly one assignment of {field} in the C++ source, found {len(matches)}")
    return float(matches[0])


@pytest.fixture(scope="module")
def fitted():
    print("running the fit", flush=True)
    return fit_time_constants.fit()


def test_stated_ratios_match_fit(fitted):
    text = SOURCE.read_text(encoding="utf-8")
    emission = stated_ratio(text, "emission_high_ratio")
    capture = stated_ratio(text, "capture_high_ratio")
    print(f"stated tau_eh/tau_el = {emission}, fitted {fitted['emission_high_ratio']:.6g}")
    print(f"stated tau_ch/tau_el = {capture}, fitted {fitted['capture_high_ratio']:.6g}")
    assert emission == fitted["emission_high_ratio_4sig"]
    assert capture == fitted["capture_high_ratio_4sig"]


def test_rms_over_means(fitted):
    print(f"rms over the means of Table 4 = {fitted['rms_mean_mv']:.4f} mV")
    assert fitted["rms_mean_mv"] < 0.5


def test_duty_limits(fitted):
    emission = fitted["emission_high_ratio_4sig"]
    capture = fitted["capture_high_ratio_4sig"]
    relaxed = float(fit_time_constants.mean_shift_mv(0.0, emission, capture))
    stressed = float(fit_time_constants.mean_shift_mv(1.0, emission, capture))
    print(f"mean at duty 0 = {relaxed:.4f} mV, at duty 1 = {stressed:.4f} mV")
    assert 0.0 < relaxed < 0.01
    assert stressed == pytest.approx(34.433011, abs=1e-5)


def test_garbled_source_fails():
    with pytest.raises(ValueError):
        stated_ratio("p.emission_high_ratio = ;", "emission_high_ratio")
    with pytest.raises(ValueError):
        stated_ratio("p.capture_high_ratio = 0.1; p.capture_high_ratio = 0.2;", "capture_high_ratio")


def test_command_writes_json(tmp_path):
    output = tmp_path / "fit.json"
    run = subprocess.run([sys.executable, str(SCRIPT), "--json", str(output)],
                         capture_output=True, text=True, check=False)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "tau_eh/tau_el = 2.228" in run.stdout
    assert "tau_ch/tau_el = 0.09155" in run.stdout
    result = json.loads(output.read_text(encoding="utf-8"))
    assert len(result["rows"]) == 10
    assert result["rows"][0]["duty"] == pytest.approx(0.1)
    assert result["rows"][9]["table_sigma_mv"] == pytest.approx(3.78)
