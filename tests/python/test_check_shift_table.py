# Tests of the shift table check

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "check_shift_table.py"
CASES = ROOT / "tests" / "cases" / "shift_table"
JIWEAR_TABLE = CASES / "jiwear_nand3_2.json"
REFERENCE_TABLE = CASES / "reference_nand3_2.json"
NAND3 = "sky130_fd_sc_hd__nand3_2"
NAND3_NETLIST = ROOT / "tests" / "fixtures" / "reference_shifts" / f"{NAND3}.spice"
FINGERS_NETLIST = CASES / f"{NAND3}_fingers.spice"

spec = importlib.util.spec_from_file_location("check_shift_table", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


class Outcome:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout = returncode, stdout

    def fail_lines(self):
        return [line for line in self.stdout.splitlines() if line.startswith("FAIL ")]

    def error_lines(self):
        return [line for line in self.stdout.splitlines() if line.startswith("ERROR ")]

    def cannot_compare(self):
        """Return the first ERROR line, after checking that nothing reads as a value verdict."""
        assert "FAIL cell " not in self.stdout
        assert self.fail_lines() == []
        assert self.stdout.rstrip().endswith("shift table FAIL")
        return self.error_lines()[0]


@pytest.fixture
def compare(capsys, tmp_path):
    """Compare two tables in this process, each given as a path or as a changed copy of a case."""
    def call(jiwear=JIWEAR_TABLE, reference=REFERENCE_TABLE):
        paths = []
        for value, name in ((jiwear, "jiwear.json"), (reference, "reference.json")):
            if isinstance(value, (dict, str)):
                path = tmp_path / name
                path.write_text(value if isinstance(value, str) else json.dumps(value))
                value = path
            paths.append(value)
        code = check.main(["--compare", str(paths[0]), str(paths[1])])
        outcome = Outcome(code, capsys.readouterr().out)

        # Echo on stderr, so that the next call does not read this output as its own
        print(outcome.stdout, file=sys.stderr, flush=True)
        return outcome
    return call


def table(path):
    return json.loads(Path(path).read_text())


def changed(path, transistor, field, value=None, factor=None, offset=None):
    data = table(path)
    row = next(row for row in data["transistors"] if row["name"] == transistor)
    if factor is not None:
        row[field] *= factor
    elif offset is not None:
        row[field] += offset
    else:
        row[field] = value
    return data


def without(path, transistor=None, field=None):
    data = table(path)
    if field is None:
        data["transistors"] = [row for row in data["transistors"] if row["name"] != transistor]
    else:
        for row in data["transistors"]:
            if row["name"] == transistor:
                del row[field]
    return data


# Tables that agree

def test_agreeing_tables_pass(compare):
    result = compare()
    assert result.returncode == 0
    assert result.fail_lines() == []
    assert "summary: 12 values, 12 PASS, 0 FAIL" in result.stdout
    assert result.stdout.rstrip().endswith("shift table PASS")


def test_lines_name_cell_arc_and_bound(compare):
    result = compare()
    assert re.search(rf"^PASS cell {NAND3} arc A->Y transistor X5 duty 0 time 1e\+08 mu_b \(bound 1%\): "
                     r"jiwear 0\.00344\d+ mV reference 0\.00344\d+ mV error \S+%$", result.stdout, re.M)
    assert re.search(rf"^PASS cell {NAND3} arc B->Y transistor X1 duty 0 time 1e\+08 sigma_b \(bound 1%\): "
                     r"jiwear 2\.03\d+ mV reference 2\.03\d+ mV error \S+%$", result.stdout, re.M)
    assert re.search(rf"^PASS cell {NAND3} arc B->Y transistor X1 duty 0 time 1e\+08 device_duty "
                     r"\(bound 1e-09\): jiwear 1 reference 1 error 0$", result.stdout, re.M)


def test_cell_outside_kit_names_gate(compare):
    jiwear, reference = table(JIWEAR_TABLE), table(REFERENCE_TABLE)
    jiwear["cell"] = reference["cell"] = "case_unknown"
    result = compare(jiwear, reference)
    assert result.returncode == 0
    assert ("PASS cell case_unknown transistor X5 gate A duty 0 time 1e+08 device_duty (bound 1e-09): jiwear 0 "
            in result.stdout)


def at_duty(path, duty):
    data = table(path)
    data["duty"] = duty
    return data


def test_verdicts_put_the_bound_before_the_values(compare):
    # These are the prefixes that signoff's planted faults look for
    jiwear = at_duty(JIWEAR_TABLE, 0.5)
    next(row for row in jiwear["transistors"] if row["name"] == "X4")["mu_b_mv"] *= 1.02
    result = compare(jiwear, at_duty(REFERENCE_TABLE, 0.5))
    assert result.returncode == 1
    assert len(result.fail_lines()) == 1
    assert result.fail_lines()[0].startswith(f"FAIL cell {NAND3} arc A->Y transistor X4 duty 0.5 time 1e+08 "
                                             "mu_b (bound 1%): jiwear 35.12")
    assert result.error_lines() == []

    result = compare(jiwear=changed(JIWEAR_TABLE, "X5", "duty", value=0.5))
    assert result.returncode == 1
    assert result.fail_lines() == [f"FAIL cell {NAND3} arc A->Y transistor X5 duty 0 time 1e+08 device_duty "
                                   "(bound 1e-09): jiwear 0.5 reference 0 error 0.5"]


# Bounds, with jiwear above and below the reference

@pytest.mark.parametrize("transistor", ["X4", "X5"])
@pytest.mark.parametrize("factor, passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_mu_b_bound(compare, transistor, factor, passes):
    result = compare(jiwear=changed(JIWEAR_TABLE, transistor, "mu_b_mv", factor=factor))
    assert (result.returncode == 0) == passes
    if not passes:
        first = result.fail_lines()[0]
        assert first.startswith(f"FAIL cell {NAND3} arc A->Y transistor {transistor} duty 0 time 1e+08 "
                                "mu_b (bound 1%): jiwear ")
        assert first.endswith(" error 1.01%")
        assert len(result.fail_lines()) == 1
    else:
        assert re.search(rf"^PASS cell {NAND3} arc A->Y transistor {transistor} duty 0 time 1e\+08 "
                         r"mu_b \(bound 1%\): jiwear \S+ mV reference \S+ mV error 0\.99%$", result.stdout, re.M)


@pytest.mark.parametrize("ratio, passes", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_mu_b_bound_on_reference_side(compare, ratio, passes):
    # The error is relative to the reference, so scale it by the inverse ratio
    result = compare(reference=changed(REFERENCE_TABLE, "X1", "mu_b_mv", factor=1.0 / ratio))
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("factor, passes", [(1.0101, False), (0.9899, False), (1.0099, True)])
def test_sigma_b_bound(compare, factor, passes):
    result = compare(jiwear=changed(JIWEAR_TABLE, "X1", "sigma_b_mv", factor=factor))
    assert (result.returncode == 0) == passes
    if not passes:
        assert result.fail_lines()[0].startswith(f"FAIL cell {NAND3} arc B->Y transistor X1 duty 0 time 1e+08 "
                                                 "sigma_b (bound 1%): jiwear ")


@pytest.mark.parametrize("offset, passes", [(-1.1e-9, False), (-0.9e-9, True)])
def test_device_duty_bound(compare, offset, passes):
    below = compare(jiwear=changed(JIWEAR_TABLE, "X4", "duty", offset=offset))
    above = compare(reference=changed(REFERENCE_TABLE, "X4", "device_duty", offset=offset))
    for result in (below, above):
        assert (result.returncode == 0) == passes
        if not passes:
            assert result.fail_lines()[0].startswith(f"FAIL cell {NAND3} arc A->Y transistor X4 duty 0 "
                                                     "time 1e+08 device_duty (bound 1e-09): jiwear ")


def test_zero_reference_needs_zero(compare):
    jiwear = changed(JIWEAR_TABLE, "X5", "mu_b_mv", value=0.0)
    reference = changed(REFERENCE_TABLE, "X5", "mu_b_mv", value=0.0)
    assert compare(jiwear, reference).returncode == 0
    result = compare(jiwear=changed(JIWEAR_TABLE, "X5", "mu_b_mv", value=1e-12), reference=reference)
    assert result.returncode == 1
    assert result.fail_lines()[0].endswith("error inf%")


def test_type_mismatch_fails(compare):
    result = compare(jiwear=changed(JIWEAR_TABLE, "X5", "type", value="pmos"))
    assert result.returncode == 1
    assert result.fail_lines()[0] == (f"FAIL cell {NAND3} arc A->Y transistor X5 duty 0 time 1e+08 type "
                                      "(must match): jiwear pmos reference nmos")


def test_gate_mismatch_fails(compare):
    result = compare(reference=changed(REFERENCE_TABLE, "X1", "gate", value="C"))
    assert result.returncode == 1
    assert result.fail_lines()[0] == (f"FAIL cell {NAND3} arc C->Y transistor X1 duty 0 time 1e+08 gate "
                                      "(must match): jiwear B reference C")


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_summary_names_largest_error(compare, order):
    factors = {"X1": 1.05, "X4": 0.97} if order == "larger first" else {"X1": 0.97, "X4": 1.05}
    data = table(JIWEAR_TABLE)
    for row in data["transistors"]:
        row["mu_b_mv"] *= factors.get(row["name"], 1.0)
    result = compare(jiwear=data)
    assert result.returncode == 1
    assert len(result.fail_lines()) == 2
    larger = "X1" if order == "larger first" else "X4"
    assert re.search(rf"^summary: largest mu_b error 5% at cell {NAND3} arc \S+ transistor {larger} ",
                     result.stdout, re.M)


# Tables that cannot be compared

def test_transistor_missing_from_jiwear_fails(compare):
    result = compare(jiwear=without(JIWEAR_TABLE, "X4"))
    assert result.returncode == 1
    assert "transistor X4 of the reference is missing from jiwear's table" in result.cannot_compare()


def test_transistor_missing_from_reference_fails(compare):
    result = compare(reference=without(REFERENCE_TABLE, "X0"))
    assert result.returncode == 1
    assert "transistor X0 of jiwear is missing from the reference's table" in result.cannot_compare()


def test_duplicate_name_fails(compare):
    for side, path in (("jiwear", JIWEAR_TABLE), ("reference", REFERENCE_TABLE)):
        data = table(path)
        data["transistors"].append(dict(data["transistors"][0]))
        result = compare(**{side: data})
        assert result.returncode == 1
        assert "transistor X0 appears twice" in result.cannot_compare()


def test_repeated_key_fails(compare):
    text = JIWEAR_TABLE.read_text().replace('"mu_b_mv":', '"mu_b_mv": 1.0, "mu_b_mv":', 1)
    result = compare(jiwear=text)
    assert result.returncode == 1
    assert "mu_b_mv appears twice" in result.cannot_compare()


def test_garbled_file_fails(compare):
    text = JIWEAR_TABLE.read_text()
    for side in ("jiwear", "reference"):
        result = compare(**{side: text[:len(text) // 2]})
        assert result.returncode == 1
        assert result.cannot_compare().startswith("ERROR tables: ")
        assert "does not parse" in result.cannot_compare()


def test_missing_file_fails(compare, tmp_path):
    result = compare(reference=tmp_path / "absent.json")
    assert result.returncode == 1
    assert "absent.json does not exist" in result.cannot_compare()


@pytest.mark.parametrize("side, path, field", [
    ("jiwear", JIWEAR_TABLE, "mu_b_mv"),
    ("jiwear", JIWEAR_TABLE, "duty"),
    ("reference", REFERENCE_TABLE, "device_duty"),
    ("reference", REFERENCE_TABLE, "sigma_b_mv"),
    ("reference", REFERENCE_TABLE, "gate"),
])
def test_missing_field_fails(compare, side, path, field):
    result = compare(**{side: without(path, "X1", field)})
    assert result.returncode == 1
    assert f"transistor 1 has no {field}" in result.cannot_compare()


def test_missing_header_fails(compare):
    data = table(REFERENCE_TABLE)
    del data["time_s"]
    result = compare(reference=data)
    assert result.returncode == 1
    assert "has no time_s" in result.cannot_compare()


@pytest.mark.parametrize("side, path, field, value, message", [
    ("jiwear", JIWEAR_TABLE, "mu_b_mv", float("nan"), "is nan, not a finite number"),
    ("reference", REFERENCE_TABLE, "sigma_b_mv", float("inf"), "is inf, not a finite number"),
    ("jiwear", JIWEAR_TABLE, "duty", "0.5", "is '0.5', not a number"),
    ("reference", REFERENCE_TABLE, "mu_b_mv", True, "is True, not a number"),
])
def test_bad_value_fails(compare, side, path, field, value, message):
    result = compare(**{side: changed(path, "X5", field, value=value)})
    assert result.returncode == 1
    assert message in result.cannot_compare()


def test_different_runs_fail(compare):
    data = table(JIWEAR_TABLE)
    data["time_s"] = 1e5
    result = compare(jiwear=data)
    assert result.returncode == 1
    assert "time_s 100000 and the reference's 1e+08" in result.cannot_compare()


# Runs of the programs

def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result


def test_missing_binary_fails(tmp_path):
    result = run_script("--cell", NAND3, "--jiwear", tmp_path / "absent", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert re.search(r"^ERROR jiwear: binary \S+absent does not exist", result.stdout, re.M)
    assert "FAIL cell " not in result.stdout


def test_failing_binary_fails(tmp_path):
    result = run_script("--cell", NAND3, "--jiwear", "/bin/false", "--work", tmp_path, "--duties", 0.5,
                        "--times", 1e8)
    assert result.returncode == 1
    assert re.search(rf"^ERROR cell {NAND3} duty 0\.5 time 1e\+08: jiwear shifts exited with 1", result.stdout, re.M)
    assert "FAIL cell " not in result.stdout
    assert result.stdout.rstrip().endswith("shift table FAIL")


def test_crashing_binary_cannot_read_as_a_verdict(tmp_path):
    crash = tmp_path / "jiwear"
    crash.write_text(f"#!/bin/sh\necho 'jiwear shifts: cell {NAND3}: std::bad_alloc' >&2\nkill -ABRT $$\n")
    crash.chmod(0o755)
    result = run_script("--cell", NAND3, "--jiwear", crash, "--work", tmp_path / "work", "--duties", 0.5, 1,
                        "--times", 1e8)
    assert result.returncode == 1
    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR ")]
    assert len(errors) == 2
    assert errors[0].startswith(f"ERROR cell {NAND3} duty 0.5 time 1e+08: jiwear shifts exited with -6")
    assert "FAIL cell " not in result.stdout
    assert not re.search(r"^(PASS|FAIL) ", result.stdout, re.M)
    assert "summary: 0 values, 0 PASS, 0 FAIL, 2 tables that could not be compared" in result.stdout


def test_stale_table_is_not_read(tmp_path):
    stale = tmp_path / f"{NAND3}_df0_t1e+08_jiwear.json"
    stale.write_text(JIWEAR_TABLE.read_text())
    result = run_script("--cell", NAND3, "--jiwear", "/bin/true", "--work", tmp_path, "--duties", 0,
                        "--times", 1e8)
    assert result.returncode == 1
    assert "does not exist" in result.stdout
    assert not stale.exists()


def jiwear_binary():
    jiwear = Path(os.environ.get("JIWEAR", "build/cmake/jiwear"))
    if not jiwear.is_absolute():
        jiwear = ROOT / jiwear
    assert jiwear.is_file(), f"jiwear binary {jiwear} is missing: build it or set JIWEAR to its path"
    return jiwear


def test_nand3_2_end_to_end(tmp_path):
    jiwear = jiwear_binary()

    # Use the committed netlist, because the unit tests run before extraction
    result = run_script("--cell", NAND3, "--jiwear", jiwear, "--work", tmp_path, "--netlist", NAND3_NETLIST)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [line for line in result.stdout.splitlines() if line.startswith("FAIL ")] == []
    # 12 transistors, 3 values each, 3 duties and 2 times
    assert "summary: 216 values, 216 PASS, 0 FAIL, 0 tables that could not be compared" in result.stdout
    assert re.search(rf"^PASS cell {NAND3} arc A->Y transistor X5 duty 0 time 1e\+08 mu_b \(bound 1%\): "
                     r"jiwear 0\.00344", result.stdout, re.M)
    assert re.search(rf"^PASS cell {NAND3} arc A->Y transistor X10 duty 0 time 1e\+08 mu_b \(bound 1%\): "
                     r"jiwear 34\.43", result.stdout, re.M)
    assert len(list(tmp_path.glob("*.json"))) == 12
    assert f"--netlist {NAND3_NETLIST}" in result.stdout


def test_fingers_end_to_end(tmp_path):
    # X1 has m=2 and X5 m=3, so sigma_b of both comes from the total area in each program
    jiwear = jiwear_binary()
    result = run_script("--cell", NAND3, "--jiwear", jiwear, "--work", tmp_path, "--netlist", FINGERS_NETLIST,
                        "--duties", 0, 0.5, "--times", 1e8)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "summary: 72 values, 72 PASS, 0 FAIL, 0 tables that could not be compared" in result.stdout
    reference = table(tmp_path / f"{NAND3}_df0_t1e+08_reference.json")
    rows = {row["name"]: row for row in reference["transistors"]}
    assert (rows["X1"]["multiplier"], rows["X5"]["multiplier"]) == (2, 3)
    assert rows["X1"]["sigma_b_mv"] == pytest.approx(rows["X4"]["sigma_b_mv"] / 2 ** 0.5, rel=1e-12)


def test_zero_stress_time_end_to_end(tmp_path):
    result = run_script("--cell", NAND3, "--jiwear", jiwear_binary(), "--work", tmp_path, "--netlist", NAND3_NETLIST,
                        "--duties", 0, 0.5, "--times", 0)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "summary: 72 values, 72 PASS, 0 FAIL, 0 tables that could not be compared" in result.stdout
    assert re.search(rf"^PASS cell {NAND3} arc A->Y transistor X4 duty 0\.5 time 0 mu_b \(bound 1%\): "
                     r"jiwear 0 mV reference 0 mV error 0%$", result.stdout, re.M)


def test_netlist_needs_one_cell(tmp_path):
    result = run_script("--cell", NAND3, "--cell", NAND3, "--netlist", NAND3_NETLIST, "--work", tmp_path)
    assert result.returncode != 0
    assert "--netlist needs exactly one --cell" in result.stderr
