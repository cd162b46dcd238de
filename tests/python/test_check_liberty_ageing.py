# Liberty ageing check: report parsing, table matching and bounds
import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import check_liberty_ageing as check  # noqa: E402

SCRIPT = ROOT / "scripts" / "check_liberty_ageing.py"
CASES = ROOT / "tests" / "cases" / "liberty_ageing"
NAND3 = "sky130_fd_sc_hd__nand3_2"

# duty_time_nand3_2.csv and the two monte_carlo_*.csv are copies of the reports/sky130hd tables that jiwear
# duty-time and jiwear monte-carlo wrote for nand3_2 A to Y and o21ai_1 A1 to Y (1500 ps, DF 0.5 after 1e8 s).
DUTY_TIME = CASES / "duty_time_nand3_2.csv"
MONTE_CARLO = CASES / "monte_carlo_nand3_2.csv"
OTHER_CELL = CASES / "monte_carlo_o21ai_1.csv"
SLEW_PS, LOAD_FF = 1500.0, 278.409


def test_parse_dcalc_reads_both_edges():
    delays = check.parse_dcalc((CASES / "dcalc_nand3_2.txt").read_text(), "A", "Y")
    print(delays)
    # A rising gives Y falling: 1.583544 ns in the captured report; A falling gives Y rising: 1.750366 ns
    assert delays["fall"] == pytest.approx(1.583544)
    assert delays["rise"] == pytest.approx(1.750366)


def test_parse_dcalc_without_an_arc_fails():
    text = (CASES / "dcalc_nand3_2.txt").read_text()
    cut = text[: text.index("A v -> Y ^")]
    with pytest.raises(check.CheckError):
        check.parse_dcalc(cut, "A", "Y")
    with pytest.raises(check.CheckError):
        check.parse_dcalc(text, "B", "Y")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bound_is_ten_percent_or_half_a_picosecond(sign):
    ps = 1e-12
    # ngspice shift 20 ps: bound 2 ps, in both directions of the error
    ok, *_ = check.judge("rise", 100 * ps, (120 + sign * 1.99) * ps, 100 * ps, 120 * ps)
    assert ok
    ok, *_ = check.judge("rise", 100 * ps, (120 + sign * 2.01) * ps, 100 * ps, 120 * ps)
    assert not ok
    # ngspice shift 3 ps: 0.5 ps holds
    ok, *_ = check.judge("rise", 100 * ps, (103 + sign * 0.49) * ps, 100 * ps, 103 * ps)
    assert ok
    ok, *_ = check.judge("rise", 100 * ps, (103 + sign * 0.51) * ps, 100 * ps, 103 * ps)
    assert not ok


def test_non_finite_delay_fails():
    with pytest.raises(check.CheckError):
        check.judge("fall", float("nan"), 1e-9, 1e-9, 1e-9)


def test_reference_without_rows_fails(tmp_path):
    table = tmp_path / "duty_time.csv"
    table.write_text("cell,related,output,quantity,slew_ps,load_ff,label,fresh_ngspice_ps,aged_ngspice_ps\n"
                     'c,A,Y,cell_rise,1500,278,"DF 0.5 after 1e+08 s",1750,1816\n')
    with pytest.raises(check.CheckError, match="no cell_rise and cell_fall rows"):
        check.reference_rows(table, "c", "A", "Y", 0.5, 1e8)


def test_unknown_units_fail(tmp_path):
    library = tmp_path / "odd.lib"
    library.write_text('library (odd) {\n  time_unit : "1fortnight";\n  capacitive_load_unit (1, pf);\n}\n')
    with pytest.raises(check.CheckError):
        check.library_units(library)


def test_parse_dcalc_reads_sigma_figures():
    text = (CASES / "dcalc_nand3_2_lvf.txt").read_text()
    delay_sigma = check.parse_dcalc(text, "A", "Y", "Delay sigma(late)")
    slew_sigma = check.parse_dcalc(text, "A", "Y", "Slew sigma(late)")
    print(delay_sigma, slew_sigma)
    # captured from the aged library at 1.5 ns and 278.4 fF
    assert delay_sigma["rise"] == pytest.approx(0.015749)
    assert delay_sigma["fall"] == pytest.approx(0.012866)
    assert slew_sigma["rise"] == pytest.approx(0.013480)
    with pytest.raises(check.CheckError):
        check.parse_dcalc((CASES / "dcalc_nand3_2.txt").read_text(), "A", "Y", "Delay sigma(late)")


def test_sigma_floor_of_half_a_picosecond():
    # Sample sigma 1 ps: 20% is 0.2 ps, so the 0.5 ps floor sets the bound on either side
    ps = 1e-12
    for table_ps, passes in ((1.49, True), (1.51, False), (0.51, True), (0.49, False)):
        ok, _, _, error, bound = check.judge_sigma(table_ps * ps, 1.0 * ps)
        print(f"table {table_ps} ps against 1 ps: error {error / ps:.3f} ps, bound {bound / ps:.3f} ps", flush=True)
        assert bound == pytest.approx(0.5 * ps, rel=1e-12)
        assert ok == passes


def test_sigma_bound_catches_a_halved_and_a_doubled_table():
    ps = 1e-12
    assert check.judge_sigma(10 * ps, 10 * ps)[0]
    assert not check.judge_sigma(5 * ps, 10 * ps)[0]
    assert not check.judge_sigma(20 * ps, 10 * ps)[0]
    assert check.judge_sigma(11.99 * ps, 10 * ps)[0] and not check.judge_sigma(12.01 * ps, 10 * ps)[0]
    assert check.judge_sigma(8.01 * ps, 10 * ps)[0] and not check.judge_sigma(7.99 * ps, 10 * ps)[0]
    with pytest.raises(check.CheckError):
        check.judge_sigma(float("nan"), 10 * ps)


# Tables of the aged library's stress and point

def edited(source, folder, line, field, value):
    """Copy a table with one field of one data line changed (line 1 follows the header)."""
    with open(source, newline="") as handle:
        rows = list(csv.reader(handle))
    rows[line][rows[0].index(field)] = value
    target = folder / f"edited_{source.name}"
    with open(target, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows)
    return target


def with_text(source, folder, change):
    target = folder / f"changed_{source.name}"
    target.write_text(change(source.read_text()))
    return target


def reference(path=DUTY_TIME, duty=0.5, time_s=1e8):
    return check.reference_rows(path, NAND3, "A", "Y", duty, time_s)


def monte_carlo(path=MONTE_CARLO, slew_ps=SLEW_PS, load_ff=LOAD_FF, duty=0.5, time_s=1e8):
    return check.monte_carlo_rows(path, NAND3, "A", "Y", slew_ps, load_ff, duty, time_s)


def test_label_matches_jiwear_duty_time():
    assert check.stress_label(0.5, 1e8) == "DF 0.5 after 1e+08 s"
    assert check.stress_label(0.0, 1e5) == "DF 0 after 100000 s"
    assert check.stress_label(1.0, 0.0) == "DF 1 after 0 s"


def test_matching_tables_pass():
    rows = reference()
    print(rows, flush=True)
    assert (rows["rise"]["line"], rows["fall"]["line"]) == (6, 8)
    assert (rows["rise"]["slew_ps"], rows["rise"]["load_ff"]) == (SLEW_PS, LOAD_FF)
    assert (rows["rise"]["fresh_ngspice_ps"], rows["rise"]["aged_ngspice_ps"]) == (1750.4, 1816.6)
    assert (rows["fall"]["fresh_ngspice_ps"], rows["fall"]["aged_ngspice_ps"]) == (1583.58, 1652.07)

    sigmas = monte_carlo(slew_ps=rows["rise"]["slew_ps"], load_ff=rows["rise"]["load_ff"])
    print(sigmas, flush=True)
    assert set(sigmas) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert sigmas["cell_rise"] == pytest.approx(18.512e-12, rel=1e-12)
    assert sigmas["fall_transition"] == pytest.approx(7.65625e-12, rel=1e-12)


def test_reference_rows_follow_the_stress():
    assert reference(duty=0.0)["rise"]["aged_ngspice_ps"] == 1823.32
    assert reference(duty=1.0)["rise"]["line"] == 10
    with pytest.raises(check.CheckError, match=r"at 'DF 0\.5 after 100000 s'"):
        reference(time_s=1e5)
    with pytest.raises(check.CheckError, match=r"at 'DF 0\.25 after 1e\+08 s'"):
        reference(duty=0.25)


def test_monte_carlo_of_another_cell_fails():
    with pytest.raises(check.CheckError, match=r"monte_carlo_o21ai_1\.csv line 2: cell is 'sky130_fd_sc_hd__o21ai_1', "
                                               r"not sky130_fd_sc_hd__nand3_2"):
        monte_carlo(OTHER_CELL)


@pytest.mark.parametrize("line, field, value", [
    (3, "cell", "sky130_fd_sc_hd__o21ai_1"),
    (1, "related", "B"),
    (4, "output", "Z"),
])
def test_monte_carlo_of_another_arc_fails(tmp_path, line, field, value):
    with pytest.raises(check.CheckError, match=rf"line {line + 1}: {field} is '{re.escape(value)}', not "):
        monte_carlo(edited(MONTE_CARLO, tmp_path, line, field, value))


@pytest.mark.parametrize("line, field, value", [
    (1, "slew_ps", "1200"),
    (2, "slew_ps", "1500.003"),
    (2, "slew_ps", "1499.997"),
    (3, "load_ff", "69.0535"),
    (4, "load_ff", "278.41"),
    (4, "load_ff", "278.408"),
])
def test_monte_carlo_at_another_point_fails(tmp_path, line, field, value):
    message = rf"monte_carlo_nand3_2\.csv line {line + 1}: {field} is {re.escape(value)}, not "
    with pytest.raises(check.CheckError, match=message):
        monte_carlo(edited(MONTE_CARLO, tmp_path, line, field, value))


@pytest.mark.parametrize("field, value", [("slew_ps", "1500.0007"), ("slew_ps", "1499.9993"),
                                          ("load_ff", "278.4091"), ("load_ff", "278.4089")])
def test_monte_carlo_within_the_written_digits_passes(tmp_path, field, value):
    # Both CSVs carry 6 significant digits, so a point is the same within 1e-6 of its value
    assert "cell_rise" in monte_carlo(edited(MONTE_CARLO, tmp_path, 1, field, value))


@pytest.mark.parametrize("duty, time_s, message", [
    (1.0, 1e8, "duty is 0.5, not 1"),
    (0.0, 1e8, "duty is 0.5, not 0"),
    (0.5, 1e5, "time_s is 1e\\+08, not 100000"),
    (0.5, 0.0, "time_s is 1e\\+08, not 0"),
    (0.5, 1.01e8, "time_s is 1e\\+08, not 1.01e\\+08"),
])
def test_monte_carlo_at_another_stress_fails(duty, time_s, message):
    with pytest.raises(check.CheckError, match=rf"line 2: {message}"):
        monte_carlo(duty=duty, time_s=time_s)


@pytest.mark.parametrize("field, value", [("duty", "0.4"), ("time_s", "1e+05")])
def test_monte_carlo_row_at_another_stress_fails(tmp_path, field, value):
    with pytest.raises(check.CheckError, match=rf"line 4: {field} is {re.escape(value)}, not "):
        monte_carlo(edited(MONTE_CARLO, tmp_path, 3, field, value))


def test_duplicate_monte_carlo_row_fails(tmp_path):
    lines = MONTE_CARLO.read_text().splitlines(keepends=True)
    table = with_text(MONTE_CARLO, tmp_path, lambda text: text + lines[3])
    with pytest.raises(check.CheckError, match=r"line 6: cell_fall of sky130_fd_sc_hd__nand3_2 A to Y repeats line 4"):
        monte_carlo(table)


def test_duplicate_reference_row_fails(tmp_path):
    lines = DUTY_TIME.read_text().splitlines(keepends=True)
    for copied, name, first in ((5, "cell_rise", 6), (6, "rise_transition", 7)):
        table = with_text(DUTY_TIME, tmp_path, lambda text: text + lines[copied])
        with pytest.raises(check.CheckError, match=rf"line 14: {name} of .* at 'DF 0\.5 after 1e\+08 s' "
                                                   rf"repeats line {first}"):
            reference(table)


def test_reference_edges_at_two_points_fail(tmp_path):
    with pytest.raises(check.CheckError, match=r"line 8: slew_ps 1200 of cell_fall differs from 1500"):
        reference(edited(DUTY_TIME, tmp_path, 7, "slew_ps", "1200"))


@pytest.mark.parametrize("field, value", [("sample_sigma_ps", "18.5x"), ("sample_sigma_ps", "nan"),
                                          ("sample_sigma_ps", ""), ("slew_ps", "1.5e3.0"), ("duty", "half"),
                                          ("time_s", "inf")])
def test_garbled_monte_carlo_number_fails(tmp_path, field, value):
    with pytest.raises(check.CheckError, match=rf"line 2: {field} '{re.escape(value)}' is not a (finite )?number"):
        monte_carlo(edited(MONTE_CARLO, tmp_path, 1, field, value))


def test_negative_sample_sigma_fails(tmp_path):
    with pytest.raises(check.CheckError, match=r"line 3: sample_sigma_ps -1 is negative"):
        monte_carlo(edited(MONTE_CARLO, tmp_path, 2, "sample_sigma_ps", "-1"))


@pytest.mark.parametrize("line, field, value", [(5, "aged_ngspice_ps", "1816.6.0"), (7, "fresh_ngspice_ps", "nan"),
                                                (5, "load_ff", "")])
def test_garbled_reference_number_fails(tmp_path, line, field, value):
    message = rf"line {line + 1}: {field} '{re.escape(value)}' is not a (finite )?number"
    with pytest.raises(check.CheckError, match=message):
        reference(edited(DUTY_TIME, tmp_path, line, field, value))


def test_short_and_long_rows_fail(tmp_path):
    short = with_text(MONTE_CARLO, tmp_path, lambda text: text.replace(",yes,PASS\n", "\n", 1))
    with pytest.raises(check.CheckError, match="line 2: the row does not have the header's 19 fields"):
        monte_carlo(short)
    long = with_text(DUTY_TIME, tmp_path, lambda text: text.replace(",yes,PASS\n", ",yes,PASS,extra\n", 1))
    with pytest.raises(check.CheckError, match="line 2: the row does not have the header's 19 fields"):
        reference(long)


def test_missing_columns_fail(tmp_path):
    table = tmp_path / "mc.csv"
    table.write_text("cell,quantity\nc,cell_rise\n")
    with pytest.raises(check.CheckError, match="no column related, output, slew_ps"):
        monte_carlo(table)
    with pytest.raises(check.CheckError, match="no column label"):
        reference(with_text(DUTY_TIME, tmp_path, lambda text: text.replace(",label,", ",stress,", 1)))


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read .*absent.csv"):
        monte_carlo(tmp_path / "absent.csv")
    with pytest.raises(check.CheckError, match="cannot read .*absent.csv"):
        reference(tmp_path / "absent.csv")
    header_only = with_text(MONTE_CARLO, tmp_path, lambda text: text.splitlines(keepends=True)[0])
    with pytest.raises(check.CheckError, match="no rows"):
        monte_carlo(header_only)
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(check.CheckError, match="not a readable CSV file"):
        monte_carlo(binary)


# Whole runs, with a stand-in for OpenSTA that prints the captured reports

@pytest.fixture
def fake_sta(tmp_path):
    libraries = {}
    for name in ("fresh", "aged"):
        libraries[name] = tmp_path / f"{name}.lib"
        libraries[name].write_text(f'library ({name}) {{\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n}}\n')
    sta = tmp_path / "sta"
    sta.write_text("#!/bin/sh\n"
                   "for script; do :; done\n"
                   f"if grep -q aged.lib \"$script\"; then cat {CASES / 'dcalc_nand3_2_lvf.txt'}; "
                   f"else cat {CASES / 'dcalc_nand3_2.txt'}; fi\n")
    sta.chmod(0o755)
    return sta, libraries


def run_check(fake_sta, *arguments, monte_carlo_table=MONTE_CARLO, reference_table=DUTY_TIME):
    sta, libraries = fake_sta
    command = [sys.executable, str(SCRIPT), "--fresh", str(libraries["fresh"]), "--aged", str(libraries["aged"]),
               "--cell", NAND3, "--pins", "A", "B", "C", "Y", "--related", "A", "--output", "Y",
               "--reference", str(reference_table), "--monte-carlo", str(monte_carlo_table), "--sta", str(sta),
               *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr, flush=True)
    return result


def test_whole_run_passes(fake_sta):
    result = run_check(fake_sta, "--duty", 0.5, "--time", 1e8)
    assert result.returncode == 0, result.stderr
    assert "(DF 0.5 after 1e+08 s)" in result.stdout
    assert "PASS cell_rise: OpenSTA fresh 1750.37 ps, aged 1816.51 ps, shift 66.139 ps against ngspice 66.200 ps" \
        in result.stdout
    assert "PASS Delay sigma(late) rise: aged library 15.749 ps against the Monte Carlo's 18.512 ps" in result.stdout
    assert result.stdout.rstrip().endswith("liberty ageing PASS")


@pytest.mark.parametrize("arguments, table, message", [
    (("--duty", 1, "--time", 1e8), MONTE_CARLO, "line 2: duty is 0.5, not 1"),
    (("--duty", 0.5, "--time", 1e5), MONTE_CARLO, "has no cell_rise and cell_fall rows"),
    (("--duty", 0.5, "--time", 1e8), OTHER_CELL, "line 2: cell is 'sky130_fd_sc_hd__o21ai_1'"),
    (("--duty", 1.01, "--time", 1e8), MONTE_CARLO, "--duty 1.01 lies outside 0 to 1"),
    (("--duty", 0.5, "--time", -1), MONTE_CARLO, "--time -1 is not a stress time"),
])
def test_whole_run_on_mismatched_tables_fails(fake_sta, arguments, table, message):
    result = run_check(fake_sta, *arguments, monte_carlo_table=table)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout.rstrip().endswith("liberty ageing FAIL")
    assert not any(line.startswith("PASS ") for line in result.stdout.splitlines())


def test_stress_arguments_are_required(fake_sta):
    result = run_check(fake_sta, "--duty", 0.5)
    assert result.returncode == 2
    assert "--time" in result.stderr
    result = run_check(fake_sta, "--label", "DF 0.5 after 1e+08 s")
    assert result.returncode == 2
