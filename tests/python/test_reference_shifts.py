# Tests of the reference BTI shifts

import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.special import exp1

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "reference_shifts.py"
CASES = ROOT / "tests" / "cases" / "reference_shifts"
FIXTURES = ROOT / "tests" / "fixtures" / "reference_shifts"
NAND3 = "sky130_fd_sc_hd__nand3_2"
NAND3_NETLIST = FIXTURES / f"{NAND3}.spice"
SKY130_KIT = ROOT / "kits" / "sky130hd.toml"
CASE_KIT = CASES / "sky130hd_cases.toml"
SG13G2_KIT = CASES / "sg13g2_cases.toml"

spec = importlib.util.spec_from_file_location("reference_shifts", SCRIPT)
shifts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shifts)


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


class Outcome:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def command(capsys):
    """Run the command in this process, which spares a scipy import per call."""
    def call(*arguments):
        code = shifts.main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        return Outcome(code, captured.out, captured.err)
    return call


def table_rows(kit_path, cell_name, duty, time_s, netlist=None):
    kit = shifts.load_kit(kit_path)
    cell, inputs = shifts.load_cell(kit, cell_name, netlist or shifts.extracted_path(kit, cell_name))
    return {row["name"]: row for row in shifts.device_table(cell, kit, inputs, duty, time_s)}


def write_kit(folder, netlist_text, cell_name, inputs, outputs, limits_text=None):
    netlist = folder / f"{cell_name}.spice"
    netlist.write_text(netlist_text)
    limits = folder / "limits.toml"
    limits.write_text(limits_text if limits_text is not None
                      else (CASES / "sky130hd_cases.limits.toml").read_text())
    kit_text = (CASE_KIT.read_text().split("[[cell]]")[0]
                .replace('"tests/cases/reference_shifts/sky130hd_cases.limits.toml"', json.dumps(str(limits)))
                .replace('"tests/cases/reference_shifts/{cell}.spice"', json.dumps(str(folder / "{cell}.spice"))))
    kit_text += f"[[cell]]\nname = {json.dumps(cell_name)}\ninputs = {json.dumps(inputs)}\n"
    kit_text += f"outputs = {json.dumps(outputs)}\n"
    kit = folder / "kit.toml"
    kit.write_text(kit_text)
    return kit


def two_stage_kit(folder, netlist_text=None, limits_text=None):
    text = netlist_text if netlist_text is not None else (CASES / "case_two_stage.spice").read_text()
    return write_kit(folder, text, "case_two_stage", ["A", "B"], ["Z"], limits_text)


# Capture probability

def test_capture_probability_single_tau():
    # tau_el = 1 s, t = 1 s.
    # DF = 1: tau_e* = tau_eh = 2.228 s, tau_c* = tau_ch = 0.09155 s,
    #   PC = 2.228 / 2.31955 * (1 - exp(-(0.448833 + 10.922993))) = 0.960531 * (1 - 1.15e-5) = 0.960520
    # DF = 0: tau_e* = tau_el = 1 s, tau_c* = tau_cl = 1e4 s,
    #   PC = 1 / 10001 * (1 - exp(-1.0001)) = 9.99900e-5 * 0.632157 = 6.32094e-5
    assert shifts.capture_probability(1.0, 1.0, 1.0) == pytest.approx(0.9605200766, rel=1e-9)
    assert shifts.capture_probability(1.0, 0.0, 1.0) == pytest.approx(6.320941355e-5, rel=1e-9)


def test_mean_capture_probability_against_a_hand_calculation():
    # With every time constant a multiple of tau_el, PC = c/(c+e) * (1 - exp(-u)) where
    # u = (c+e) t / tau_el, and the mean over log10(tau_el) in [-9, 9] is
    #   pbar = c/(c+e) * (1 - E1(u_low) / (18 ln 10)),  u_low = (c+e) t / 1e9 s,
    # because E1 at the other end (u = (c+e) t 1e9 s) is zero.
    # DF = 1, t = 1e8 s: c = 10.922993, e = 0.448833, u_low = 1.137183, E1 = 0.175127,
    #   pbar = 0.960531 * (1 - 0.175127 / 41.446532) = 0.956473, mu_b = 36 mV * pbar = 34.4330 mV
    # DF = 0, t = 1e8 s: c = 1e-4, e = 1, u_low = 0.10001, E1 = 1.822833,
    #   pbar = 9.99900e-5 * (1 - 1.822833 / 41.446532) = 9.55924e-5, mu_b = 0.0034413 mV
    hand = ((1.0, 0.9564725330, 34.43301119), (0.0, 9.559240453e-5, 3.441326563e-3))
    for duty, expected_pbar, expected_mv in hand:
        print(f"pbar at duty {duty}, 1e8 s", flush=True)
        capture, emission = shifts.rate_factors(duty)
        u_low = (capture + emission) * 1e8 / 1e9
        closed_form = capture / (capture + emission) * (1.0 - exp1(u_low) / (18.0 * math.log(10.0)))
        pbar = shifts.mean_capture_probability(duty, 1e8)
        assert pbar == pytest.approx(closed_form, rel=1e-9)
        assert pbar == pytest.approx(expected_pbar, rel=1e-9)
        mean_mv, _ = shifts.shift_moments(150.0, 650.0, pbar)
        assert mean_mv == pytest.approx(36.0 * pbar, rel=1e-12)
        assert mean_mv == pytest.approx(expected_mv, rel=1e-9)


def test_sigma_follows_device_area():
    # sigma_b = eta sqrt(2 Nt pbar) = (9e3 / (L W)) sqrt(2 L W 4e-3 pbar)
    pbar = 0.5
    _, sigma_small = shifts.shift_moments(150.0, 650.0, pbar)
    _, sigma_large = shifts.shift_moments(150.0, 1000.0, pbar)
    assert sigma_small == pytest.approx(9e3 / 97500.0 * math.sqrt(2.0 * 390.0 * pbar), rel=1e-12)
    assert sigma_large == pytest.approx(sigma_small * math.sqrt(650.0 / 1000.0), rel=1e-12)


def test_quadrature_with_too_few_subdivisions_fails():
    with pytest.raises(shifts.ShiftError, match="quadrature"):
        shifts.mean_capture_probability(0.5, 1e8, subdivisions=6)
    assert shifts.mean_capture_probability(0.5, 1e8, subdivisions=50) > 0.0


def test_quadrature_error_above_bound_fails(monkeypatch):
    monkeypatch.setattr(shifts, "QUAD_RELATIVE_TOLERANCE", 1e-30)
    with pytest.raises(shifts.ShiftError, match="error estimate"):
        shifts.mean_capture_probability(0.5, 1e8)


@pytest.mark.parametrize("duty, time_s", [(-1e-4, 1e8), (1.0001, 1e8), (0.5, math.nextafter(0.0, -1.0)),
                                          (0.5, -1.0), (math.nan, 1e8), (0.5, math.inf)])
def test_stress_just_outside_limits_fails(duty, time_s):
    with pytest.raises(shifts.ShiftError):
        shifts.mean_capture_probability(duty, time_s)


def test_stress_at_limits_passes():
    assert shifts.mean_capture_probability(0.0, 1e-12) > 0.0
    assert shifts.mean_capture_probability(1.0, 1e12) < 1.0


@pytest.mark.parametrize("duty", [0.0, 0.5, 1.0])
def test_zero_stress_time_gives_no_shift(duty):
    # The fresh corner asks for DF 0 after 0 s, and jiwear gives pbar = 0 there
    print(f"DF {duty} after 0 s", flush=True)
    assert shifts.mean_capture_probability(duty, 0.0) == 0.0
    assert shifts.shift_moments(150.0, 640.0, 0.0, 2) == (0.0, 0.0)
    rows = table_rows(CASE_KIT, "case_two_stage", duty, 0.0)
    assert len(rows) == 8
    for row in rows.values():
        assert (row["pbar"], row["mu_b_mv"], row["sigma_b_mv"]) == (0.0, 0.0, 0.0)


def test_zero_stress_time_command_passes(command):
    result = command("table", "--kit", CASE_KIT, "--cell", "case_two_stage", "--duty", 0, "--time", 0)
    assert result.returncode == 0, result.stderr
    assert "reference_shifts: done" in result.stdout


# Stress mapping on sky130_fd_sc_hd__nand3_2

@pytest.mark.parametrize("duty", [0.0, 1.0, 0.5])
def test_nand3_table(duty):
    print(f"nand3_2 at DF {duty}", flush=True)
    rows = table_rows(SKY130_KIT, NAND3, duty, 1e8, NAND3_NETLIST)
    assert len(rows) == 12
    nmos = [row for row in rows.values() if row["type"] == "nmos"]
    pmos = [row for row in rows.values() if row["type"] == "pmos"]
    assert len(nmos) == 6 and len(pmos) == 6
    assert {row["gate"] for row in rows.values()} == {"A", "B", "C"}

    for row in nmos:
        assert (row["l_nm"], row["w_nm"], row["multiplier"]) == (pytest.approx(150.0), pytest.approx(650.0), 1.0)
        assert row["device_duty"] == pytest.approx(duty, abs=1e-12)
    for row in pmos:
        assert (row["l_nm"], row["w_nm"], row["multiplier"]) == (pytest.approx(150.0), pytest.approx(1000.0), 1.0)
        assert row["device_duty"] == pytest.approx(1.0 - duty, abs=1e-12)

    for row in rows.values():
        assert row["gate_high_probability"] == pytest.approx(duty, abs=1e-12)
        assert row["mu_b_mv"] == pytest.approx(36.0 * row["pbar"], rel=1e-12)

    full, none = 34.43301119, 3.441326563e-3
    if duty == 0.0:
        assert all(row["mu_b_mv"] == pytest.approx(full, rel=1e-8) for row in pmos)
        assert all(row["mu_b_mv"] == pytest.approx(none, rel=1e-8) for row in nmos)
    elif duty == 1.0:
        assert all(row["mu_b_mv"] == pytest.approx(full, rel=1e-8) for row in nmos)
        assert all(row["mu_b_mv"] == pytest.approx(none, rel=1e-8) for row in pmos)
    else:
        assert all(row["pbar"] == pytest.approx(shifts.mean_capture_probability(0.5, 1e8), rel=1e-12)
                   for row in rows.values())


def test_nand3_table_command_writes_json(tmp_path):
    report = tmp_path / "nand3.json"
    result = run("table", "--kit", SKY130_KIT, "--cell", NAND3, "--duty", 0, "--time", 1e8,
                 "--netlist", NAND3_NETLIST, "--json", report)
    assert result.returncode == 0, result.stderr
    assert "reference_shifts: done" in result.stdout
    assert re.search(r"^\s+X10\s+pmos\s+A\s+150\s+1000\s+1\s+0\.000000\s+1\.000000\s", result.stdout, re.M)

    data = json.loads(report.read_text())
    assert (data["cell"], data["duty"], data["time_s"]) == (NAND3, 0.0, 1e8)
    assert [row["name"] for row in data["transistors"]] == [f"X{index}" for index in range(12)]
    fields = {"name", "type", "gate", "l_nm", "w_nm", "multiplier", "gate_high_probability", "device_duty",
              "pbar", "mu_b_mv", "sigma_b_mv"}
    assert all(set(row) == fields for row in data["transistors"])
    x5 = data["transistors"][5]
    assert (x5["type"], x5["gate"], x5["device_duty"]) == ("nmos", "A", 0.0)
    assert x5["mu_b_mv"] < 0.01


def test_two_stage_inner_nets():
    duty = 0.3
    rows = table_rows(CASE_KIT, "case_two_stage", duty, 1e5)

    # AN = !A, so it is high with probability 1 - DF
    assert rows["X0"]["gate_high_probability"] == pytest.approx(duty)
    assert rows["X2"]["gate"] == "AN"
    assert rows["X2"]["gate_high_probability"] == pytest.approx(1.0 - duty)
    assert rows["X2"]["device_duty"] == pytest.approx(1.0 - duty)
    assert rows["X4"]["device_duty"] == pytest.approx(duty)

    # Y = !(AN & B) is low only for A=0 B=1
    y_high = 1.0 - (1.0 - duty) * duty
    assert rows["X6"]["gate_high_probability"] == pytest.approx(y_high)
    assert rows["X6"]["device_duty"] == pytest.approx(y_high)
    assert rows["X7"]["device_duty"] == pytest.approx(1.0 - y_high)

    assert rows["X1"]["multiplier"] == 2.0
    assert rows["X1"]["w_nm"] == pytest.approx(640.0)


def test_multiplier_counts_total_area():
    # X1 of case_two_stage: pmos on A, w=0.64 l=0.15 m=2. At DF 0 its gate is always low, so its
    # device duty is 1 and pbar after 1e8 s is 0.9564725330 (test above).
    #   area  = L W m = 150 * 640 * 2 = 192000 nm2
    #   Nt    = area D = 192000 * 4e-3 = 768
    #   eta   = s / area = 9e3 / 192000 = 0.046875 mV
    #   sigma = eta sqrt(2 Nt pbar) = 0.046875 * sqrt(1536 * 0.9564725330) = 0.046875 * 38.329385 = 1.796690 mV
    #   mu    = Nt eta pbar = 36 mV * 0.9564725330 = 34.433011 mV, the same as one finger of W = 640 nm
    # One finger alone would give sigma = 1.796690 * sqrt(2) = 2.540903 mV.
    rows = table_rows(CASE_KIT, "case_two_stage", 0.0, 1e8)
    x1 = rows["X1"]
    print(f"X1: m {x1['multiplier']}, pbar {x1['pbar']:.10f}, mu_b {x1['mu_b_mv']:.6f} mV, "
          f"sigma_b {x1['sigma_b_mv']:.6f} mV", flush=True)
    assert (x1["multiplier"], x1["device_duty"]) == (2, 1.0)
    assert x1["pbar"] == pytest.approx(0.9564725330, rel=1e-9)
    assert x1["sigma_b_mv"] == pytest.approx(1.796690, rel=1e-6)
    assert x1["mu_b_mv"] == pytest.approx(34.433011, rel=1e-7)

    single_mean, single_sigma = shifts.shift_moments(150.0, 640.0, x1["pbar"])
    assert x1["mu_b_mv"] == pytest.approx(single_mean, rel=1e-12)
    assert single_sigma == pytest.approx(2.540903, rel=1e-6)


@pytest.mark.parametrize("value, multiplier", [("1", 1), ("2.0", 2), ("3", 3)])
def test_whole_multipliers_pass(tmp_path, value, multiplier):
    kit = two_stage_kit(tmp_path, netlist_text=two_stage_with("w=0.64 l=0.15 m=2", f"w=0.64 l=0.15 m={value}"))
    x1 = table_rows(kit, "case_two_stage", 0.0, 1e8)["X1"]
    assert x1["multiplier"] == multiplier
    _, sigma_mv = shifts.shift_moments(150.0, 640.0 * multiplier, x1["pbar"])
    assert x1["sigma_b_mv"] == pytest.approx(sigma_mv, rel=1e-12)


def test_floating_gate_net_fails(command):
    with pytest.raises(shifts.ShiftError, match=r"gate net n1 floats for A=0"):
        table_rows(CASE_KIT, "case_floating", 0.5, 1e8)
    result = command("table", "--kit", CASE_KIT, "--cell", "case_floating", "--duty", 0.5, "--time", 1e8)
    assert result.returncode != 0
    assert "n1 floats for A=0" in result.stderr


def test_fighting_gate_net_fails():
    with pytest.raises(shifts.ShiftError, match=r"n1 are driven both high and low for A=1 B=0"):
        table_rows(CASE_KIT, "case_fight", 0.5, 1e8)


# Netlists

def test_aged_netlist_sources(tmp_path, command):
    kit = two_stage_kit(tmp_path)
    out = tmp_path / "netlists"
    result = command("netlists", "--kit", kit, "--out", out)
    assert result.returncode == 0, result.stderr
    assert "tt_aged case_two_stage: duty 0.3" in result.stdout

    original = (CASES / "case_two_stage.spice").read_text().splitlines()
    aged = (out / "tt_aged" / "case_two_stage.sp").read_text().splitlines()
    rows = table_rows(kit, "case_two_stage", 0.3, 1e5)

    # Header goes right before .subckt
    subckt = next(index for index, line in enumerate(aged) if line.startswith(".subckt"))
    header = "\n".join(line for line in aged[:subckt] if line not in original)
    assert "scripts/reference_shifts.py" in header and "duty 0.3" in header and "stress time 100000 s" in header
    assert "not calibrated for this kit" in header and "no temperature term" in header

    # One source per transistor, after the body and before .ends
    sources = [line for line in aged if line.startswith("VSH_")]
    assert len(sources) == len(rows) == 8
    ends = next(index for index, line in enumerate(aged) if line.startswith(".ends"))
    assert aged[ends - len(sources):ends] == sources

    types = {}
    for line in original:
        fields = line.split()
        if fields and fields[0] in rows:
            types[fields[0]] = (rows[fields[0]]["type"], fields[2])
    for source in sources:
        name, positive, negative, dc, value = source.split()
        device = name[len("VSH_"):]
        kind, gate = types[device]
        assert dc == "DC"
        assert float(value) == pytest.approx(rows[device]["mu_b_mv"] * 1e-3, rel=1e-9)
        if kind == "nmos":
            assert (positive, negative) == (gate, f"sh_{device}")
        else:
            assert (positive, negative) == (f"sh_{device}", gate)

    # Every transistor's gate moves to its own node and nothing else changes
    body = [line for line in aged[subckt:] if not line.startswith("VSH_")]
    assert len(body) == len(original) - 2
    restored = []
    for line in body:
        fields = line.split()
        if fields and fields[0] in rows:
            assert fields[2] == f"sh_{fields[0]}"
            fields[2] = types[fields[0]][1]
            line = " ".join(fields)
        restored.append(line)
    assert restored == original[2:]


def test_aged_netlist_of_nand3_signs(tmp_path, command):
    kit = write_kit(tmp_path, NAND3_NETLIST.read_text(), NAND3, ["A", "B", "C"], ["Y"])
    result = command("netlists", "--kit", kit, "--out", tmp_path / "netlists")
    assert result.returncode == 0, result.stderr
    aged = (tmp_path / "netlists" / "tt_aged" / f"{NAND3}.sp").read_text()
    assert re.search(r"^X5 a_27_47 sh_X5 Y VNB sky130_fd_pr__nfet_01v8 ", aged, re.M)
    assert re.search(r"^X1 VPWR sh_X1 Y VPB sky130_fd_pr__pfet_01v8_hvt ", aged, re.M)
    assert re.search(r"^VSH_X5 A sh_X5 DC \d\.\d{9}e-02$", aged, re.M)
    assert re.search(r"^VSH_X1 sh_X1 B DC \d\.\d{9}e-02$", aged, re.M)
    assert aged.count("\nVSH_") == 12
    assert aged.count("\nCw") == 41


def test_fresh_netlist_is_byte_equal(tmp_path):
    text = NAND3_NETLIST.read_text().replace("\n", "\r\n")
    kit = write_kit(tmp_path, text, NAND3, ["A", "B", "C"], ["Y"])
    result = run("netlists", "--kit", kit, "--cell", NAND3, "--out", tmp_path / "netlists")
    assert result.returncode == 0, result.stderr
    fresh = (tmp_path / "netlists" / "tt" / f"{NAND3}.sp").read_bytes()
    assert fresh == (tmp_path / f"{NAND3}.spice").read_bytes()
    aged = (tmp_path / "netlists" / "tt_aged" / f"{NAND3}.sp").read_bytes()
    assert aged.count(b"\r\n") == aged.count(b"\n")


# Inputs that must fail

def test_missing_kit_fails(command):
    result = run("table", "--kit", "kits/nokit.toml", "--cell", NAND3, "--duty", 0.5, "--time", 1e8)
    assert result.returncode != 0
    assert "kits/nokit.toml does not exist" in result.stderr
    result = command("netlists", "--kit", "kits/nokit.toml")
    assert result.returncode != 0


def test_unknown_length_unit_fails(tmp_path):
    kit = tmp_path / "kit.toml"
    kit.write_text(CASE_KIT.read_text().replace('"micrometre"', '"micron"'))
    with pytest.raises(shifts.ShiftError, match="length_unit"):
        shifts.load_kit(kit)


def test_cell_not_in_kit_fails(command):
    result = command("table", "--kit", CASE_KIT, "--cell", NAND3, "--duty", 0.5, "--time", 1e8)
    assert result.returncode != 0
    assert "is not a [[cell]]" in result.stderr


AGED_LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "tt_aged"
params = {params}
"""


@pytest.mark.parametrize("params, message", [
    ("{ bti_stress_s = 1e8 }", "no bti_duty"),
    ("{ bti_duty = 0.5 }", "no bti_stress_s"),
    ('{ bti_duty = "0.5", bti_stress_s = 1e8 }', "bti_duty = '0.5' is not a number"),
    ("{ bti_duty = true, bti_stress_s = 1e8 }", "is not a number"),
    ("{ bti_duty = 1.0001, bti_stress_s = 1e8 }", "outside 0 to 1"),
    ("{ bti_duty = 0.5, bti_stress_s = -1.0 }", "stress time -1.0 s is negative"),
    ("{ bti_duty = 0.5, bti_stress_s = 1e8", "cannot be read"),
])
def test_bad_aged_params_fail(tmp_path, params, message, command):
    kit = two_stage_kit(tmp_path, limits_text=AGED_LIMITS.replace("{params}", params))
    result = command("netlists", "--kit", kit, "--out", tmp_path / "netlists")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "netlists" / "tt_aged").exists()


@pytest.mark.parametrize("duty, time_s", [(0, 1), (1, 1), (0, 0)])
def test_aged_params_at_limits_pass(tmp_path, command, duty, time_s):
    kit = two_stage_kit(tmp_path, limits_text=AGED_LIMITS.replace(
        "{params}", f"{{ bti_duty = {duty}, bti_stress_s = {time_s} }}"))
    result = command("netlists", "--kit", kit, "--out", tmp_path / "netlists")
    assert result.returncode == 0, result.stderr


def two_stage_with(old, new):
    text = (CASES / "case_two_stage.spice").read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("w=0.64 l=0.15 m=2", "l=0.15 m=2", "X1 has no w="),
    ("X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42",
     "X3 has no l="),
    ("X7 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "X7 Z Y VPWR VPB sky130_fd_pr__pfet_01v8",
     "model 'sky130_fd_pr__pfet_01v8' is not a flavour"),
    ("X0 AN A VGND VNB sky130_fd_pr__nfet_01v8", "X0 AN A VGND sky130_fd_pr__nfet_01v8",
     "expected drain, gate, source, bulk and model"),
    ("X6 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42", "X6 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42q",
     "unknown scale suffix"),
    ("X6 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42", "X6 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w={wn}",
     "is not a number"),
    ("w=0.64 l=0.15 m=2", "w=0.64 l=0.15 m=0", "multiplier m=0, which is not a positive whole number"),
    ("w=0.64 l=0.15 m=2", "w=0.64 l=0.15 m=1.5", "multiplier m=1.5, which is not a positive whole number"),
    ("w=0.64 l=0.15 m=2", "w=0.64 l=0.15 m=two", "is not a number"),
    ("X5 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", "X5 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt "
     "w=0.42 l=0.00999", "L = 9.99 nm lies outside"),
    ("X5 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42", "X5 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=100.001",
     "W = 100001 nm lies outside"),
    ("C1 Y Z 3.4e-17", "D1 Y Z dmodel", "unsupported statement"),
    (".ends case_two_stage", "", "has no .ends"),
    (".subckt case_two_stage", ".subckt case_other", "no .subckt case_two_stage"),
    ("A B VGND VNB VPB VPWR Z", "A B VGND VNB VPB VPWR Z EN", "ports EN"),
])
def test_bad_netlist_fails(tmp_path, old, new, message, command):
    kit = two_stage_kit(tmp_path, netlist_text=two_stage_with(old, new))
    result = command("table", "--kit", kit, "--cell", "case_two_stage", "--duty", 0.5, "--time", 1e8)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    result = command("netlists", "--kit", kit, "--out", tmp_path / "netlists")
    assert result.returncode != 0


def test_gate_dimensions_at_limits_pass(tmp_path):
    text = two_stage_with("X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                          "X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=100 l=0.01")
    kit = two_stage_kit(tmp_path, netlist_text=text)
    rows = table_rows(kit, "case_two_stage", 0.5, 1e8)
    assert (rows["X3"]["l_nm"], rows["X3"]["w_nm"]) == (pytest.approx(10.0), pytest.approx(1e5))


def test_missing_netlist_fails(tmp_path, command):
    result = command("table", "--kit", CASE_KIT, "--cell", "case_two_stage", "--duty", 0.5, "--time", 1e8,
                 "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice does not exist" in result.stderr


# SG13G2 lengths in metres

def test_sg13g2_si_lengths():
    rows = table_rows(SG13G2_KIT, "case_sg13g2_nor2", 0.5, 1e8)
    assert [row["l_nm"] for row in rows.values()] == pytest.approx([130.0] * 4)
    assert [row["w_nm"] for row in rows.values()] == pytest.approx([740.0, 740.0, 1120.0, 1120.0])
    assert [row["multiplier"] for row in rows.values()] == [1.0, 2.0, 1.0, 1.0]
    assert [row["type"] for row in rows.values()] == ["nmos", "nmos", "pmos", "pmos"]
    assert rows["XP1"]["gate"] == "B"
    assert all(row["device_duty"] == pytest.approx(0.5) for row in rows.values())


def test_sg13g2_table_at_full_stress():
    rows = table_rows(SG13G2_KIT, "case_sg13g2_nor2", 0.0, 1e8)
    assert rows["XP0"]["mu_b_mv"] == pytest.approx(34.43301119, rel=1e-8)
    assert rows["XN0"]["mu_b_mv"] == pytest.approx(3.441326563e-3, rel=1e-8)
    _, expected_sigma = shifts.shift_moments(130.0, 1120.0, rows["XP0"]["pbar"])
    assert rows["XP0"]["sigma_b_mv"] == pytest.approx(expected_sigma, rel=1e-12)
