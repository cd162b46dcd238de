# Liberty ageing check: report parsing, table matching and bounds
import csv
import re
import shutil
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

# duty_time_nand3_2.csv and monte_carlo.csv are the tables that jiwear duty-time (nand3_2 A to Y, DF 0, 0.5 and 1
# after 1e8 s, at 1500 ps and 278.399 fF and between grid points at 1231.71 ps and 223.998 fF) and jiwear monte-carlo
# (nand3_2 A to Y, then o21ai_1 A1 to Y, each at its largest slew and load) wrote on the committed sky130hd tt models
# of commit 8a056a1, whose grid is older than the current one.
DUTY_TIME = CASES / "duty_time_nand3_2.csv"
MONTE_CARLO = CASES / "monte_carlo.csv"
SLEW_PS, LOAD_FF = 1500.0, 278.399
BETWEEN_SLEW_PS, BETWEEN_LOAD_FF = 1231.71, 223.998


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
    points = reference()
    print(points, flush=True)
    assert list(points) == [check.LARGEST, check.BETWEEN]
    largest, between = points[check.LARGEST], points[check.BETWEEN]
    assert (largest["rise"]["line"], largest["fall"]["line"]) == (6, 8)
    assert (largest["rise"]["slew_ps"], largest["rise"]["load_ff"]) == (SLEW_PS, LOAD_FF)
    assert (largest["rise"]["fresh_ngspice_ps"], largest["rise"]["aged_ngspice_ps"]) == (1750.36, 1816.56)
    assert (largest["fall"]["fresh_ngspice_ps"], largest["fall"]["aged_ngspice_ps"]) == (1583.54, 1652.03)
    assert (between["rise"]["line"], between["fall"]["line"]) == (18, 20)
    assert (between["fall"]["slew_ps"], between["fall"]["load_ff"]) == (BETWEEN_SLEW_PS, BETWEEN_LOAD_FF)
    assert (between["rise"]["fresh_ngspice_ps"], between["rise"]["aged_ngspice_ps"]) == (1424.23, 1477.99)

    sigmas = monte_carlo(slew_ps=largest["rise"]["slew_ps"], load_ff=largest["rise"]["load_ff"])
    print(sigmas, flush=True)
    assert set(sigmas) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    assert sigmas["cell_rise"] == pytest.approx(18.8088e-12, rel=1e-12)
    assert sigmas["fall_transition"] == pytest.approx(7.21104e-12, rel=1e-12)


def test_reference_rows_follow_the_stress():
    assert reference(duty=0.0)[check.LARGEST]["rise"]["aged_ngspice_ps"] == 1823.28
    assert reference(duty=1.0)[check.LARGEST]["rise"]["line"] == 10
    assert reference(duty=1.0)[check.BETWEEN]["fall"]["line"] == 24
    with pytest.raises(check.CheckError, match=r"at 'DF 0\.5 after 100000 s'"):
        reference(time_s=1e5)
    with pytest.raises(check.CheckError, match=r"at 'DF 0\.25 after 1e\+08 s'"):
        reference(duty=0.25)


def test_reference_without_the_point_between_grid_points_fails(tmp_path):
    # a table of the old form, with the largest slew and load alone
    lines = DUTY_TIME.read_text().splitlines(keepends=True)
    table = with_text(DUTY_TIME, tmp_path, lambda text: "".join(lines[:13]))
    with pytest.raises(check.CheckError, match=r"no cell_rise and cell_fall rows of .* at "
                                               r"'DF 0\.5 after 1e\+08 s, between grid points'"):
        reference(table)
    # and the other way round
    table = with_text(DUTY_TIME, tmp_path, lambda text: lines[0] + "".join(lines[13:]))
    with pytest.raises(check.CheckError, match=r"no cell_rise and cell_fall rows of .* at 'DF 0\.5 after 1e\+08 s'$"):
        reference(table)


@pytest.mark.parametrize("label", ["DF 0.5 after 1e+08 s, between points", "DF 0.5 after 1e+08 s,"])
def test_reference_label_of_an_unknown_point_fails(tmp_path, label):
    with pytest.raises(check.CheckError, match=rf"line 19: label '{re.escape(label)}' names no point"):
        reference(edited(DUTY_TIME, tmp_path, 18, "label", label))
    # another stress that only starts like this one is another stress
    line = DUTY_TIME.read_text().splitlines(keepends=True)[19]
    other = line.replace('"DF 0.5 after 1e+08 s, between grid points"', '"DF 0.5 after 1e+08 s0"')
    assert other != line
    assert reference(with_text(DUTY_TIME, tmp_path, lambda text: text + other))


@pytest.mark.parametrize("field, value", [("slew_ps", "1500"), ("load_ff", "300"), ("slew_ps", "0")])
def test_reference_point_between_not_below_the_largest_fails(tmp_path, field, value):
    # every quantity of DF 0.5 between grid points (lines 18 to 21) moved together
    table = DUTY_TIME
    for line in range(17, 21):
        table = edited(table, tmp_path, line, field, value)
    with pytest.raises(check.CheckError, match=rf"line 18: {field} {value} between grid points does not lie"):
        reference(table)


def test_monte_carlo_rows_of_other_arcs_are_passed_over():
    other = check.monte_carlo_rows(MONTE_CARLO, "sky130_fd_sc_hd__o21ai_1", "A1", "Y", 1500.0, 69.0503, 0.5, 1e8)
    assert other["cell_fall"] == pytest.approx(13.8605e-12, rel=1e-12)
    assert monte_carlo()["cell_fall"] == pytest.approx(13.4125e-12, rel=1e-12)
    with pytest.raises(check.CheckError, match=r"no rows of sky130_fd_sc_hd__nand3_2 B to Y"):
        check.monte_carlo_rows(MONTE_CARLO, NAND3, "B", "Y", SLEW_PS, LOAD_FF, 0.5, 1e8)


@pytest.mark.parametrize("line, field, value", [
    (3, "cell", "sky130_fd_sc_hd__o21ai_1"),
    (1, "related", "B"),
    (4, "output", "Z"),
])
def test_monte_carlo_row_of_another_arc_is_not_this_arcs(tmp_path, line, field, value):
    quantity = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"][line - 1]
    sigmas = monte_carlo(edited(MONTE_CARLO, tmp_path, line, field, value))
    assert quantity not in sigmas and len(sigmas) == 3


@pytest.mark.parametrize("line, field, value", [
    (1, "slew_ps", "1200"),
    (2, "slew_ps", "1500.003"),
    (2, "slew_ps", "1499.997"),
    (3, "load_ff", "69.0503"),
    (4, "load_ff", "278.4"),
    (4, "load_ff", "278.398"),
    (1, "slew_ps", str(BETWEEN_SLEW_PS)),
])
def test_monte_carlo_at_another_point_fails(tmp_path, line, field, value):
    message = rf"monte_carlo\.csv line {line + 1}: {field} is {re.escape(value)}, not "
    with pytest.raises(check.CheckError, match=message):
        monte_carlo(edited(MONTE_CARLO, tmp_path, line, field, value))


@pytest.mark.parametrize("field, value", [("slew_ps", "1500.0007"), ("slew_ps", "1499.9993"),
                                          ("load_ff", "278.3991"), ("load_ff", "278.3989")])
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
    with pytest.raises(check.CheckError, match=r"line 10: cell_fall of sky130_fd_sc_hd__nand3_2 A to Y repeats line 4"):
        monte_carlo(table)
    # a repeated row of another arc is that arc's to refuse
    table = with_text(MONTE_CARLO, tmp_path, lambda text: text + lines[6])
    assert len(monte_carlo(table)) == 4
    with pytest.raises(check.CheckError, match=r"line 10: rise_transition of sky130_fd_sc_hd__o21ai_1 A1 to Y repeats "
                                               r"line 7"):
        check.monte_carlo_rows(table, "sky130_fd_sc_hd__o21ai_1", "A1", "Y", 1500.0, 69.0503, 0.5, 1e8)


def test_duplicate_reference_row_fails(tmp_path):
    lines = DUTY_TIME.read_text().splitlines(keepends=True)
    for copied, name, first, point in ((5, "cell_rise", 6, ""), (6, "rise_transition", 7, ""),
                                       (19, "cell_fall", 20, ", between grid points")):
        table = with_text(DUTY_TIME, tmp_path, lambda text: text + lines[copied])
        with pytest.raises(check.CheckError, match=rf"line 26: {name} of .* at 'DF 0\.5 after 1e\+08 s{point}' "
                                                   rf"repeats line {first}"):
            reference(table)


@pytest.mark.parametrize("line, field, value, first", [(7, "slew_ps", "1200", 6), (19, "load_ff", "200", 18)])
def test_reference_edges_at_two_points_fail(tmp_path, line, field, value, first):
    with pytest.raises(check.CheckError, match=rf"line {line + 1}: {field} {value} of cell_fall differs from .* "
                                               rf"on line {first}"):
        reference(edited(DUTY_TIME, tmp_path, line, field, value))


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
                                                (5, "load_ff", ""), (17, "aged_ngspice_ps", "x"),
                                                (19, "slew_ps", "inf")])
def test_garbled_reference_number_fails(tmp_path, line, field, value):
    message = rf"line {line + 1}: {field} '{re.escape(value)}' is not a (finite )?number"
    with pytest.raises(check.CheckError, match=message):
        reference(edited(DUTY_TIME, tmp_path, line, field, value))


def test_short_and_long_rows_fail(tmp_path):
    short = with_text(MONTE_CARLO, tmp_path, lambda text: text.replace(",yes,PASS\n", "\n", 1))
    with pytest.raises(check.CheckError, match="line 2: the row does not have the header's 20 fields"):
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


# Whole runs with OpenSTA on a hand-made inverter (case_inv_*): a 3 by 3 grid, slews 10, 100 and 500 ps and loads 1,
# 10 and 50 fF, whose tables differ at every corner. jiwear duty-time's point between grid points lies at 0.35 of the
# last slew interval and 0.7 of the last load interval, 240 ps and 38 fF, where OpenSTA weighs the corners of the last
# grid cell (100 or 500 ps, 10 or 50 fF) by 0.195 (100, 10), 0.105 (500, 10), 0.455 (100, 50) and 0.245 (500, 50):
#   fresh cell_rise 0.195 x 80 + 0.105 x 140 + 0.455 x 190 + 0.245 x 260 = 180.45 ps
#   shift cell_rise 0.195 x 5 + 0.105 x 9 + 0.455 x 12 + 0.245 x 20 = 12.28 ps, against ngspice's 12.0344 ps
#   shift cell_fall 0.195 x 6 + 0.105 x 8 + 0.455 x 10 + 0.245 x 16 = 10.48 ps, against ngspice's 10.2704 ps
# At the largest slew and load the library's shifts are 20 and 16 ps, against ngspice's 20.4 and 16.32 ps, and its
# sigma tables hold 3.0, 2.8, 2.6 and 2.4 ps, against the Monte Carlo's 3.2, 2.7, 2.5 and 2.3 ps.

CASE_FRESH = CASES / "case_inv_fresh.lib"
CASE_AGED = CASES / "case_inv_aged.lib"
CASE_DUTY_TIME = CASES / "case_inv_duty_time.csv"
CASE_MONTE_CARLO = CASES / "case_inv_monte_carlo.csv"


@pytest.fixture
def sta():
    found = shutil.which("sta")
    assert found, "OpenSTA (sta) is not on the PATH; make deps requires it"
    return found


def run_case(sta, *arguments, fresh=CASE_FRESH, aged=CASE_AGED, reference_table=CASE_DUTY_TIME,
             monte_carlo_table=CASE_MONTE_CARLO, duty=0.5, time_s=1e8):
    command = [sys.executable, str(SCRIPT), "--fresh", str(fresh), "--aged", str(aged), "--cell", "case_inv",
               "--pins", "A", "Y", "--related", "A", "--output", "Y", "--reference", str(reference_table),
               "--monte-carlo", str(monte_carlo_table), "--sta", sta, "--duty", str(duty), "--time", str(time_s),
               *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr, flush=True)
    return result


def verdicts(result):
    """The verdict lines, by what they name ahead of the colon."""
    return {line.split(":")[0][5:]: line[:4] for line in result.stdout.splitlines() if line[:5] in ("PASS ", "FAIL ")}


EXPECTED_LINES = [
    "cell_rise at the largest slew and load (500 ps, 50 fF)", "cell_fall at the largest slew and load (500 ps, 50 fF)",
    "cell_rise between grid points (240 ps, 38 fF)", "cell_fall between grid points (240 ps, 38 fF)",
    "Delay sigma(late) rise at the largest slew and load", "Delay sigma(late) fall at the largest slew and load",
    "Slew sigma(late) rise at the largest slew and load", "Slew sigma(late) fall at the largest slew and load"]


def test_whole_run_passes_at_both_points(sta):
    result = run_case(sta)
    assert result.returncode == 0, result.stderr
    assert verdicts(result) == {line: "PASS" for line in EXPECTED_LINES}
    # OpenSTA's interpolation between grid points, against the hand calculation above
    assert ("PASS cell_rise between grid points (240 ps, 38 fF): OpenSTA fresh 180.45 ps, aged 192.73 ps, shift "
            "12.280 ps against ngspice 12.034 ps") in result.stdout
    assert "shift 10.480 ps against ngspice 10.270 ps" in result.stdout
    assert "PASS Delay sigma(late) rise at the largest slew and load: aged library 3.000 ps against the Monte " \
           "Carlo's 3.200 ps" in result.stdout
    assert result.stdout.rstrip().endswith("liberty ageing PASS")


def changed_corner(source, folder, table, i, j, delta):
    """Copy a library with one value of one table moved by delta, at slew index i and load index j."""
    lines = source.read_text().splitlines(keepends=True)
    start = next(k for k, line in enumerate(lines) if line.strip() == f"{table} (grid) {{")
    first = next(k for k in range(start, len(lines)) if lines[k].strip().startswith("values ("))
    row = lines[first + 1 + i]
    values = re.search(r'"([^"]*)"', row).group(1).split(", ")
    values[j] = f"{float(values[j]) + delta:.6g}"
    lines[first + 1 + i] = row.replace(re.search(r'"([^"]*)"', row).group(1), ", ".join(values))
    target = folder / f"corner_{table}_{i}{j}_{source.name}"
    target.write_text("".join(lines))
    return target


@pytest.mark.parametrize("library", ["aged", "fresh"])
@pytest.mark.parametrize("i, j", [(1, 1), (2, 1), (1, 2), (2, 2)])
def test_one_corner_of_the_surrounding_table_changed_fails_between_points(sta, tmp_path, library, i, j):
    # 20 ps on a corner moves the shift between grid points by its weight x 20 ps, at least 2.1 ps against a bound of
    # 1.2 ps; only the corner at 500 ps and 50 fF moves the largest slew and load
    source = CASE_AGED if library == "aged" else CASE_FRESH
    changed = changed_corner(source, tmp_path, "cell_rise", i, j, 0.020)
    result = run_case(sta, **{library: changed})
    assert result.returncode == 1
    found = verdicts(result)
    assert found["cell_rise between grid points (240 ps, 38 fF)"] == "FAIL"
    expected = {line: "PASS" for line in EXPECTED_LINES}
    expected["cell_rise between grid points (240 ps, 38 fF)"] = "FAIL"
    if (i, j) == (2, 2):
        expected["cell_rise at the largest slew and load (500 ps, 50 fF)"] = "FAIL"
    assert found == expected
    assert result.stdout.rstrip().endswith("liberty ageing FAIL")


def test_corner_outside_the_last_interval_changes_nothing(sta, tmp_path):
    result = run_case(sta, aged=changed_corner(CASE_AGED, tmp_path, "cell_fall", 0, 0, 0.020))
    assert result.returncode == 0
    assert verdicts(result) == {line: "PASS" for line in EXPECTED_LINES}


# ngspice's shift S between grid points against the library's 12.28 ps: met while |12.28 - S| <= 0.1 S, that is
# from 12.28 / 1.1 = 11.1636 ps to 12.28 / 0.9 = 13.6444 ps
@pytest.mark.parametrize("spice_shift_ps, passes", [(11.1736, True), (11.1536, False), (13.6344, True),
                                                    (13.6544, False)])
def test_shift_between_grid_points_just_inside_and_past_ten_percent(sta, tmp_path, spice_shift_ps, passes):
    table = edited(CASE_DUTY_TIME, tmp_path, 5, "aged_ngspice_ps", f"{180.45 + spice_shift_ps:.6g}")
    result = run_case(sta, reference_table=table)
    assert verdicts(result)["cell_rise between grid points (240 ps, 38 fF)"] == ("PASS" if passes else "FAIL")
    assert result.returncode == (0 if passes else 1)


# The sample sigma against the table's 3.0 ps: met while |3.0 - s| <= 0.2 s, from 2.5 to 3.75 ps
@pytest.mark.parametrize("sample_sigma_ps, passes", [(2.51, True), (2.49, False), (3.74, True), (3.76, False)])
def test_sigma_at_the_largest_slew_and_load_just_inside_and_past_twenty_percent(sta, tmp_path, sample_sigma_ps,
                                                                                 passes):
    table = edited(CASE_MONTE_CARLO, tmp_path, 1, "sample_sigma_ps", str(sample_sigma_ps))
    result = run_case(sta, monte_carlo_table=table)
    assert verdicts(result)["Delay sigma(late) rise at the largest slew and load"] == ("PASS" if passes else "FAIL")
    assert result.returncode == (0 if passes else 1)


def test_sigma_is_read_where_the_monte_carlo_ran(sta, tmp_path):
    # a sigma corner away from the largest slew and load changes nothing
    result = run_case(sta, aged=changed_corner(CASE_AGED, tmp_path, "ocv_sigma_cell_rise", 1, 1, 0.010))
    assert result.returncode == 0
    # a Monte Carlo at the point between grid points is not where the sigma tables are held to it
    table = CASE_MONTE_CARLO
    for line in range(1, 5):
        table = edited(edited(table, tmp_path, line, "slew_ps", "240"), tmp_path, line, "load_ff", "38")
    result = run_case(sta, monte_carlo_table=table)
    assert result.returncode == 1
    assert "line 2: slew_ps is 240, not 500" in result.stderr


def test_rows_of_another_arc_in_the_monte_carlo_are_passed_over(sta, tmp_path):
    garbled = edited(CASE_MONTE_CARLO, tmp_path, 5, "sample_sigma_ps", "x")
    assert run_case(sta, monte_carlo_table=garbled).returncode == 0
    garbled = edited(CASE_MONTE_CARLO, tmp_path, 1, "sample_sigma_ps", "x")
    result = run_case(sta, monte_carlo_table=garbled)
    assert result.returncode == 1
    assert "line 2: sample_sigma_ps 'x' is not a number" in result.stderr


@pytest.mark.parametrize("arguments, tables, message", [
    (("--duty", 1), {}, "line 2: duty is 0.5, not 1"),
    (("--time", 1e5), {}, "has no cell_rise and cell_fall rows"),
    (("--duty", 1.01), {}, "--duty 1.01 lies outside 0 to 1"),
    (("--time", -1), {}, "--time -1 is not a stress time"),
    ((), {"reference_table": CASES / "absent.csv"}, "cannot read"),
    ((), {"aged": CASES / "absent.lib"}, "absent.lib"),
    ((), {"monte_carlo_table": MONTE_CARLO}, "no rows of case_inv A to Y"),
])
def test_whole_run_on_mismatched_or_missing_inputs_fails(sta, arguments, tables, message):
    options = dict(tables)
    if arguments:
        options["duty" if arguments[0] == "--duty" else "time_s"] = arguments[1]
    result = run_case(sta, **options)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout.rstrip().endswith("liberty ageing FAIL")
    assert not any(line.startswith("PASS ") for line in result.stdout.splitlines())


def test_garbled_library_fails(sta, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE_AGED.read_text()[:2000])
    result = run_case(sta, aged=garbled)
    assert result.returncode == 1
    assert "OpenSTA failed on" in result.stderr
    assert result.stdout.rstrip().endswith("liberty ageing FAIL")


def test_stress_arguments_are_required(sta):
    command = [sys.executable, str(SCRIPT), "--fresh", str(CASE_FRESH), "--aged", str(CASE_AGED), "--cell", "case_inv",
               "--pins", "A", "Y", "--related", "A", "--output", "Y", "--reference", str(CASE_DUTY_TIME),
               "--duty", "0.5", "--sta", sta]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "--time" in result.stderr
    result = subprocess.run(command[:-4] + ["--label", "DF 0.5 after 1e+08 s"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 2


# Ramp-end corner points. case_inv_duty_time_corner.csv adds to case_inv_duty_time.csv the rows of three corner
# points, each at DF 0.5 and DF 1: two placed for DF 0.5, in the last slew interval at 300 ps and 20 fF (lines 18 to 25)
# and in the middle slew interval at 55 ps and 30 fF (lines 26 to 33), and one placed for DF 1, in the last slew
# interval at 300 ps and 40 fF (lines 34 to 41). At 300 ps and 20 fF OpenSTA weighs the corners (100, 10), (500, 10),
# (100, 50) and (500, 50) by 0.375, 0.375, 0.125 and 0.125:
#   fresh cell_rise 0.375 x 80 + 0.375 x 140 + 0.125 x 190 + 0.125 x 260 = 138.75 ps, shift 9.25 ps
#   fresh cell_fall 124.875 ps, shift 8.5 ps, and rise_transition 205 ps, shift 7.125 ps
# At 55 ps and 30 fF it weighs (10, 10), (100, 10), (10, 50) and (100, 50) by 0.25 each: fresh cell_fall 105.75 ps,
# shift 6.5 ps. ngspice's DF 0.5 shifts are 1.02 times the library's, except rise_transition at 300 ps and 20 fF,
# whose 9.975 ps is 1.4 times the library's 7.125 ps, 2.86 times the bound of 0.9975 ps.

CASE_CORNER = CASES / "case_inv_duty_time_corner.csv"
CORNER_LAST = check.corner_name("0.5", "last slew interval")
CORNER_MIDDLE = check.corner_name("0.5", "middle slew interval")


def case_reference(path=CASE_CORNER, duty=0.5):
    return check.reference_rows(path, "case_inv", "A", "Y", duty, 1e8)


def without_lines(source, folder, numbers):
    """Copy a table without some of its lines, numbered from 1 at the header."""
    lines = source.read_text().splitlines(keepends=True)
    target = folder / f"cut_{source.name}"
    target.write_text("".join(line for number, line in enumerate(lines, 1) if number not in numbers))
    return target


def test_corner_points_placed_for_the_aged_duty_are_read():
    points = case_reference()
    print(list(points), flush=True)
    assert list(points) == [check.LARGEST, check.BETWEEN, CORNER_LAST, CORNER_MIDDLE]
    last, middle = points[CORNER_LAST], points[CORNER_MIDDLE]
    assert [last[key]["line"] for key in ("rise", "rise_transition", "fall", "fall_transition")] == [18, 19, 20, 21]
    assert (last["rise"]["slew_ps"], last["rise"]["load_ff"]) == (300.0, 20.0)
    assert (last["rise"]["fresh_ngspice_ps"], last["rise"]["aged_ngspice_ps"]) == (138.75, 148.185)
    assert (last["rise_transition"]["fresh_ngspice_ps"], last["rise_transition"]["aged_ngspice_ps"]) == (205.0, 214.975)
    assert (middle["fall"]["line"], middle["fall"]["slew_ps"], middle["fall"]["load_ff"]) == (28, 55.0, 30.0)

    # at DF 1 the point placed for DF 1 is read, and those placed for DF 0.5 are passed over
    points = case_reference(duty=1.0)
    print(list(points), flush=True)
    corner = check.corner_name("1", "last slew interval")
    assert list(points) == [check.LARGEST, check.BETWEEN, corner]
    assert (points[corner]["rise"]["line"], points[corner]["rise"]["load_ff"]) == (38, 40.0)
    assert points[corner]["rise"]["aged_ngspice_ps"] == 216.463


def test_corner_point_of_another_duty_is_passed_over(tmp_path):
    # a garbled row of the point placed for DF 1 at DF 0.5's stress (line 34) matters at DF 1 alone
    table = edited(CASE_CORNER, tmp_path, 33, "aged_ngspice_ps", "x")
    assert list(case_reference(table)) == [check.LARGEST, check.BETWEEN, CORNER_LAST, CORNER_MIDDLE]
    table = edited(CASE_CORNER, tmp_path, 37, "aged_ngspice_ps", "x")
    assert CORNER_LAST in case_reference(table)
    with pytest.raises(check.CheckError, match=r"line 38: aged_ngspice_ps 'x' is not a number"):
        case_reference(table, duty=1.0)
    # a table without corner points gives the two fixed points alone
    assert list(case_reference(CASE_DUTY_TIME)) == [check.LARGEST, check.BETWEEN]


@pytest.mark.parametrize("suffix", [
    "ramp-end corner at DF 0.5, first slew interval",
    "ramp-end corner at DF 0.5",
    "ramp-end corner at DF 0.5, last slew interval ",
    "ramp-end corner at DF 0.5,last slew interval",
    "ramp-end corner DF 0.5, last slew interval",
    "ramp-end corner at DF , middle slew interval",
    "ramp-end corner at DF 0.5, middle slew interval, last slew interval",
])
def test_garbled_corner_label_fails(tmp_path, suffix):
    label = f"DF 0.5 after 1e+08 s, {suffix}"
    with pytest.raises(check.CheckError, match=rf"line 18: label '{re.escape(label)}' names no point"):
        case_reference(edited(CASE_CORNER, tmp_path, 17, "label", label))


@pytest.mark.parametrize("duty_text", ["half", "nan", "inf", "1.5", "0.50", "5e-01", "1.0"])
def test_corner_label_whose_duty_is_not_a_printed_number_fails(tmp_path, duty_text):
    # a DF that jiwear would print otherwise fails rather than being passed over as another DF's point
    label = f"DF 0.5 after 1e+08 s, ramp-end corner at DF {duty_text}, last slew interval"
    for line in (17, 33):
        with pytest.raises(check.CheckError, match=rf"line {line + 1}: label .* places its ramp-end corner at DF "
                                                   rf"'{re.escape(duty_text)}', which is not a duty factor"):
            case_reference(edited(CASE_CORNER, tmp_path, line, "label", label))


@pytest.mark.parametrize("line, missing", [(18, "cell_rise and cell_fall"), (19, "rise_transition and fall_transition"),
                                           (20, "cell_rise and cell_fall"), (21, "rise_transition and fall_transition"),
                                           (29, "rise_transition and fall_transition")])
def test_corner_point_with_a_missing_quantity_fails(tmp_path, line, missing):
    place = "last" if line < 26 else "middle"
    message = (rf"has no {missing} rows of case_inv A to Y at 'DF 0\.5 after 1e\+08 s, ramp-end corner at DF 0\.5, "
               rf"{place} slew interval'")
    with pytest.raises(check.CheckError, match=message):
        case_reference(without_lines(CASE_CORNER, tmp_path, {line}))


def test_fixed_point_without_its_output_slews_fails(tmp_path):
    with pytest.raises(check.CheckError, match=r"has no rise_transition and fall_transition rows of case_inv A to Y at "
                                               r"'DF 0\.5 after 1e\+08 s, between grid points'"):
        case_reference(without_lines(CASE_CORNER, tmp_path, {9}))


@pytest.mark.parametrize("line, field, value, quantity", [(19, "slew_ps", "250", "cell_fall"),
                                                           (20, "load_ff", "25", "fall_transition"),
                                                           (18, "load_ff", "20.1", "rise_transition"),
                                                           (27, "slew_ps", "60", "cell_fall")])
def test_corner_point_quantities_at_two_points_fail(tmp_path, line, field, value, quantity):
    first = 18 if line < 25 else 26
    with pytest.raises(check.CheckError, match=rf"line {line + 1}: {field} {value} of {quantity} differs from .* of "
                                               rf"cell_rise on line {first}"):
        case_reference(edited(CASE_CORNER, tmp_path, line, field, value))


@pytest.mark.parametrize("field, value", [("slew_ps", "500.01"), ("load_ff", "50.01"), ("slew_ps", "0"),
                                          ("load_ff", "-1")])
def test_corner_point_outside_the_grid_fails(tmp_path, field, value):
    table = CASE_CORNER
    for line in range(17, 21):
        table = edited(table, tmp_path, line, field, value)
    with pytest.raises(check.CheckError, match=rf"line 18: {field} {value} on the ramp-end corner at DF 0\.5, last slew "
                                               rf"interval does not lie above 0"):
        case_reference(table)
    # the largest slew and load itself is inside
    table = CASE_CORNER
    for line in range(17, 21):
        table = edited(table, tmp_path, line, field, "500" if field == "slew_ps" else "50")
    assert CORNER_LAST in case_reference(table)


def test_duplicate_corner_row_fails(tmp_path):
    lines = CASE_CORNER.read_text().splitlines(keepends=True)
    table = with_text(CASE_CORNER, tmp_path, lambda text: text + lines[27])
    with pytest.raises(check.CheckError, match=r"line 42: cell_fall of case_inv A to Y at 'DF 0\.5 after 1e\+08 s, "
                                               r"ramp-end corner at DF 0\.5, middle slew interval' repeats line 28"):
        case_reference(table)


def test_worst_report_is_the_largest_ratio_in_either_order():
    reports = [(0.8, "rise_transition between grid points"), (2.5, "fall_transition on the ramp-end corner")]
    assert check.worst_report(reports) == reports[1]
    assert check.worst_report(reports[::-1]) == reports[1]
    assert check.worst_report([(0.3, "first"), (0.3, "second")])[1] == "first"
    with pytest.raises(check.CheckError):
        check.worst_report([])


def reports(result):
    """The ratio of each REPORT line to its bound, by what it names ahead of the colon."""
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"REPORT (.*?): .*, ([0-9.]+) of the bound", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


CORNER_LINES = [
    f"cell_rise {CORNER_LAST} (300 ps, 20 fF)", f"cell_fall {CORNER_LAST} (300 ps, 20 fF)",
    f"cell_rise {CORNER_MIDDLE} (55 ps, 30 fF)", f"cell_fall {CORNER_MIDDLE} (55 ps, 30 fF)"]


def test_whole_run_judges_delay_and_reports_slew_at_corner_points(sta):
    result = run_case(sta, reference_table=CASE_CORNER)
    assert result.returncode == 0, result.stderr
    assert verdicts(result) == {line: "PASS" for line in EXPECTED_LINES + CORNER_LINES}
    assert "case_inv A->Y at 300.0 ps and 20.00 fF, on the ramp-end corner at DF 0.5, last slew interval" in result.stdout
    assert "case_inv A->Y at 55.0 ps and 30.00 fF, on the ramp-end corner at DF 0.5, middle slew interval" in result.stdout
    assert "has no ramp-end corner point" not in result.stdout
    assert (f"PASS cell_rise {CORNER_LAST} (300 ps, 20 fF): OpenSTA fresh 138.75 ps, aged 148.00 ps, shift 9.250 ps "
            f"against ngspice 9.435 ps") in result.stdout

    # every point reports both output slews, and the one far past its bound is the worst
    found = reports(result)
    far = f"rise_transition {CORNER_LAST} (300 ps, 20 fF)"
    assert len(found) == 8
    assert found[far] == 2.86
    assert all(ratio < 0.25 for place, ratio in found.items() if place != far)
    assert f"REPORT worst output slew shift: 2.86 of the bound at rise_transition {CORNER_LAST} (300 ps, 20 fF)" \
           in result.stdout
    assert result.stdout.rstrip().endswith("liberty ageing PASS")


def test_whole_run_names_the_corner_points_it_lacks(sta):
    result = run_case(sta)
    assert result.returncode == 0, result.stderr
    for place in ("last", "middle"):
        assert f"case_inv A->Y has no ramp-end corner point at DF 0.5 in the {place} slew interval" in result.stdout


@pytest.mark.parametrize("line, fresh_ps, spice_shift_ps, place", [
    (19, 205.0, 500.0, f"rise_transition {CORNER_LAST} (300 ps, 20 fF)"),
    (3, 400.0, 0.0, "rise_transition at the largest slew and load (500 ps, 50 fF)"),
    (9, 231.55, -200.0, "fall_transition between grid points (240 ps, 38 fF)")])
def test_slew_report_far_past_its_bound_never_fails(sta, tmp_path, line, fresh_ps, spice_shift_ps, place):
    # ngspice's output slew shift moved far from the library's at a corner point (line 19) or a fixed point (3 and 9)
    table = edited(CASE_CORNER, tmp_path, line - 1, "aged_ngspice_ps", f"{fresh_ps + spice_shift_ps:.6g}")
    result = run_case(sta, reference_table=table)
    assert result.returncode == 0
    assert verdicts(result) == {line: "PASS" for line in EXPECTED_LINES + CORNER_LINES}
    found = reports(result)
    worst = max(found, key=found.get)
    print(f"worst {worst}: {found[worst]}", flush=True)
    assert worst == place and found[worst] > 5.0
    assert f"REPORT worst output slew shift: {found[worst]:.2f} of the bound at {worst} (not judged)" in result.stdout
    assert result.stdout.rstrip().endswith("liberty ageing PASS")


# ngspice's shift S at a corner point against the library's: met while |shift - S| <= 0.1 S, from 9.25 / 1.1 = 8.4091
# to 9.25 / 0.9 = 10.2778 ps for cell_rise in the last slew interval (line 18), from 6.5 / 1.1 = 5.9091 to
# 6.5 / 0.9 = 7.2222 ps for cell_fall in the middle slew interval (line 28)
@pytest.mark.parametrize("line, fresh_ps, spice_shift_ps, passes", [
    (18, 138.75, 8.42, True), (18, 138.75, 8.40, False), (18, 138.75, 10.27, True), (18, 138.75, 10.29, False),
    (28, 105.75, 5.92, True), (28, 105.75, 5.90, False), (28, 105.75, 7.22, True), (28, 105.75, 7.23, False)])
def test_shift_at_a_corner_point_just_inside_and_past_ten_percent(sta, tmp_path, line, fresh_ps, spice_shift_ps,
                                                                  passes):
    table = edited(CASE_CORNER, tmp_path, line - 1, "aged_ngspice_ps", f"{fresh_ps + spice_shift_ps:.6g}")
    result = run_case(sta, reference_table=table)
    judged = CORNER_LINES[0] if line == 18 else CORNER_LINES[3]
    expected = {name: "PASS" for name in EXPECTED_LINES + CORNER_LINES}
    expected[judged] = "PASS" if passes else "FAIL"
    assert verdicts(result) == expected
    assert result.returncode == (0 if passes else 1)
    assert result.stdout.rstrip().endswith(f"liberty ageing {'PASS' if passes else 'FAIL'}")


def test_delay_past_its_bound_at_a_corner_point_of_another_duty_changes_nothing(sta, tmp_path):
    # cell_rise of the point placed for DF 1, at DF 0.5's stress (line 34), 50 ps off
    table = edited(CASE_CORNER, tmp_path, 33, "aged_ngspice_ps", "260")
    result = run_case(sta, reference_table=table)
    assert result.returncode == 0
    assert verdicts(result) == {line: "PASS" for line in EXPECTED_LINES + CORNER_LINES}
