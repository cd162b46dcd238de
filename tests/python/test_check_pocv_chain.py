# POCV chain check: table reading, interpolation, report parsing and the bound
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import check_pocv_chain as check  # noqa: E402

# the hand-made inverter library of the Liberty ageing tests, whose sigma tables differ at every corner
CASE = ROOT / "tests" / "cases" / "liberty_ageing" / "case_inv_aged.lib"
CASE_ARGUMENTS = ["--liberty", str(CASE), "--cell", "case_inv", "--related", "A", "--output", "Y", "--slew", "0.05",
                  "--load", "0.03"]

# a path report as pocv_chain.tcl prints it, with the fields cap, slew and input pins, timed by the chain's clock
REPORT = """Startpoint: a (input port clocked by chain_clock)
Endpoint: y (output port clocked by chain_clock)
Path Group: chain_clock
Path Type: max

         Cap         Slew        Delay         Time   Description
-------------------------------------------------------------------------------------------
                0.0000000    0.0000000    0.0000000   clock chain_clock (rise edge)
                             0.0000000    0.0000000   clock network delay (ideal)
                             0.0000000    0.0000000 ^ input external delay
   0.0020000    0.0500000    0.0000000    0.0000000 ^ a (in)
                0.0500000    0.0000000    0.0000000 ^ u1/A (case_inv)
   0.0020000    0.0300000    0.0300000    0.0300000 v u1/Y (case_inv)
                0.0300000    0.0000000    0.0300000 v u2/A (case_inv)
   0.0300000    0.1000000    0.1000000    0.1300000 ^ u2/Y (case_inv)
                0.1000000    0.0000000    0.1300000 ^ y (out)
                                          0.1300000   data arrival time

                0.0000000 1000.0000000 1000.0000000   clock chain_clock (rise edge)
                             0.0000000 1000.0000000   clock network delay (ideal)
                             0.0000000 1000.0000000   clock reconvergence pessimism
                             0.0000000 1000.0000000   output external delay
                                       1000.0000000   data required time
-------------------------------------------------------------------------------------------
                                       1000.0000000   data required time
                                         -0.1300000   data arrival time
-------------------------------------------------------------------------------------------
                                        999.8699951   slack (MET)
"""

# the same path reported without a clock: every endpoint is unconstrained
UNCONSTRAINED = """Startpoint: a (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

         Cap         Slew        Delay         Time   Description
-------------------------------------------------------------------------------------------
                             0.0000000    0.0000000 ^ input external delay
   0.0020000    0.0500000    0.0000000    0.0000000 ^ a (in)
                0.0500000    0.0000000    0.0000000 ^ u1/A (case_inv)
   0.0020000    0.0300000    0.0300000    0.0300000 v u1/Y (case_inv)
                0.0300000    0.0000000    0.0300000 v u2/A (case_inv)
   0.0300000    0.1000000    0.1000000    0.1300000 ^ u2/Y (case_inv)
                0.1000000    0.0000000    0.1300000 ^ y (out)
                                          0.1300000   data arrival time
-------------------------------------------------------------------------------------------
(Path is unconstrained)
"""


def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    # z = 1 + 2 i + 5 j + 7 i j on a grid whose corners all differ
    slews, loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.05]
    rows = [[1 + 2 * i + 5 * j + 7 * i * j for j in range(3)] for i in range(3)]
    table = (slews, loads, rows)
    # a quarter into the last slew interval, three quarters into the last load interval
    slew, load = 0.2, 0.04
    x, y = 0.25, 0.75
    corners = rows[1][1], rows[2][1], rows[1][2], rows[2][2]
    expected = (1 - x) * (1 - y) * corners[0] + x * (1 - y) * corners[1] + (1 - x) * y * corners[2] + x * y * corners[3]
    print(f"expected {expected}, read {check.bilinear(table, slew, load)}")
    assert check.bilinear(table, slew, load) == pytest.approx(expected, rel=1e-12)
    assert check.bilinear(table, 0.5, 0.05) == rows[2][2]
    assert check.bilinear(table, 0.01, 0.001) == rows[0][0]
    # off the grid in the first interval of both axes
    assert check.bilinear(table, 0.055, 0.0055) == pytest.approx(sum(corner for corner in (1, 3, 6, 15)) / 4)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.01), (0.51, 0.01), (0.1, 0.0009), (0.1, 0.051)])
def test_bilinear_outside_the_table_fails(slew, load):
    table = ([0.01, 0.1, 0.5], [0.001, 0.01, 0.05], [[1, 2, 3], [4, 5, 6], [7, 8, 10]])
    with pytest.raises(check.CheckError, match="outside the table"):
        check.bilinear(table, slew, load)


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_is_one_percent_in_both_orders(sign):
    tables = 2.0e-3
    inside = tables * (1 + sign * 0.0099)
    past = tables * (1 + sign * 0.0101)
    assert check.judge(inside, tables)[0]
    assert not check.judge(past, tables)[0]


def test_summed_and_doubled_sigmas_fail():
    sigmas = [0.7e-3, 0.55e-3, 0.88e-3]
    tables = math.sqrt(sum(sigma * sigma for sigma in sigmas))
    assert not check.judge(sum(sigmas), tables)[0]
    assert not check.judge(2 * tables, tables)[0]
    assert not check.judge(tables / 2, tables)[0]


@pytest.mark.parametrize("sta_sigma, tables", [(math.nan, 1e-3), (1e-3, math.inf), (1e-3, 0.0), (-1e-4, 1e-3)])
def test_sigma_that_cannot_be_judged_fails(sta_sigma, tables):
    with pytest.raises(check.CheckError, match="cannot be judged"):
        check.judge(sta_sigma, tables)


def test_sigma_tables_of_the_case_library():
    tables = check.sigma_tables(CASE.read_text(), "case_inv", "A", "Y")
    slews, loads, rows = tables["rise"]
    assert slews == [0.01, 0.1, 0.5] and loads == [0.001, 0.01, 0.05]
    assert rows[2] == [0.0008, 0.0014, 0.003]
    assert tables["fall"][2][0] == [0.0002, 0.0005, 0.0012]


@pytest.mark.parametrize("edit, message", [
    (("ocv_sigma_cell_fall (grid)", "ocv_sigma_other (grid)"), "0 ocv_sigma_cell_fall tables"),
    (("sigma_type : early_and_late;\n          index_1 (\"0.01, 0.1, 0.5\");\n          index_2 (\"0.001, 0.01, "
      "0.05\");\n          values ( \\\n            \"0.0003,", "sigma_type : late;\n          index_1 (\"0.01, "
      "0.1, 0.5\");\n          index_2 (\"0.001, 0.01, 0.05\");\n          values ( \\\n            \"0.0003,"),
     "sigma_type is not early_and_late"),
    (("\"0.0003, 0.0006, 0.0015\"", "\"0.0003, 0.0006\""), "values do not fit 3 by 3"),
    (("\"0.0003, 0.0006, 0.0015\"", "\"0.0003, x, 0.0015\""), "is not a list of numbers"),
    (("related_pin : \"A\";", "related_pin : \"B\";"), "0 timing groups related to A"),
    (("cell (case_inv)", "cell (other_inv)"), "0 cells named case_inv"),
])
def test_garbled_or_missing_table_fails(edit, message):
    text = CASE.read_text()
    assert text.count(edit[0]) >= 1
    with pytest.raises(check.CheckError, match=message):
        check.sigma_tables(text.replace(edit[0], edit[1], 1), "case_inv", "A", "Y")


def test_report_stages_and_arrival():
    rows, arrival = check.path_rows(REPORT)
    assert arrival == 0.13
    stages = check.stages(rows, "case_inv", "A", "Y")
    assert stages == [{"instance": "u1", "edge": "fall", "slew": 0.05, "load": 0.002},
                      {"instance": "u2", "edge": "rise", "slew": 0.03, "load": 0.03}]


@pytest.mark.parametrize("edit, message", [
    (("          0.1300000   data arrival time\n\n", "\n"), "no data arrival time"),
    (("v u1/Y (case_inv)", "v u1/Y [case_inv]"), "unread line"),
    (("clock chain_clock (rise edge)\n                             0.0000000    0.0000000   clock network",
      "clock chain_clock (rise edge)\n                             0.0000000    0.0000000   clock netwrk"),
     "unread line"),
    (("-" * 91, "=" * 91), "has no table"),
])
def test_garbled_report_fails(edit, message):
    assert REPORT.count(edit[0]) >= 1
    with pytest.raises(check.CheckError, match=message):
        check.path_rows(REPORT.replace(edit[0], edit[1]))


def test_no_paths_found_fails():
    # OpenSTA's whole answer when a stage has a function and no arc of the edge, with exit status 0
    for text in ("No paths found.\n", "\nNo paths found.\n"):
        with pytest.raises(check.CheckError, match="No paths found"):
            check.path_rows(text)
    with pytest.raises(check.CheckError, match="No paths found"):
        check.path_rows(f"{REPORT}No paths found.\n")


@pytest.mark.parametrize("report", [
    UNCONSTRAINED,
    UNCONSTRAINED.replace("(Path is unconstrained)\n", ""),
    REPORT.replace("Endpoint: y (output port clocked by chain_clock)", "Endpoint: y (output port)"),
    REPORT.replace("Path Group: chain_clock", "Path Group: unconstrained"),
])
def test_unconstrained_endpoint_fails(report):
    with pytest.raises(check.CheckError, match="unconstrained endpoint"):
        check.path_rows(report)


@pytest.mark.parametrize("line", ["999.8699951   slack (MET)", "1000.0000000   data required time"])
def test_report_without_a_required_time_or_a_slack_fails(line):
    report = REPORT.replace(line, "")
    with pytest.raises(check.CheckError, match="no required time and slack"):
        check.path_rows(report)


def test_violated_slack_is_read():
    rows, arrival = check.path_rows(REPORT.replace("slack (MET)", "slack (VIOLATED)"))
    assert arrival == 0.13 and len(rows) == 6


def test_report_without_an_input_slew_fails():
    rows, _ = check.path_rows(REPORT.replace("                0.0300000    0.0000000    0.0300000 v u2/A (case_inv)\n",
                                             ""))
    with pytest.raises(check.CheckError, match="no input slew at u2/A"):
        check.stages(rows, "case_inv", "A", "Y")


def test_both_quantiles_are_needed():
    assert check.split_reports(f"pocv quantile 3\n{REPORT}pocv quantile 0\n{REPORT}") == (f"\n{REPORT}", f"\n{REPORT}")
    with pytest.raises(check.CheckError, match="not 3 and 0"):
        check.split_reports(f"pocv quantile 3\n{REPORT}")


def test_chain_of_the_case_library_passes(capsys):
    assert check.main(CASE_ARGUMENTS + ["--stages", "3"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("PASS POCV path sigma of 3 stages") == 2
    assert "POCV chain PASS" in printed


@pytest.mark.parametrize("arguments, message", [
    (["--side", "B"], "--side takes PIN=0 or PIN=1"),
    (["--stages", "1"], "at least 2"),
    (["--sta", "/nonexistent/sta"], "cannot run OpenSTA"),
])
def test_bad_arguments_fail(capsys, arguments, message):
    assert check.main(CASE_ARGUMENTS + arguments) == 1
    assert message in capsys.readouterr().err


def test_missing_library_fails(capsys, tmp_path):
    arguments = list(CASE_ARGUMENTS)
    arguments[1] = str(tmp_path / "absent.lib")
    assert check.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err


def test_opensta_warning_fails(capsys, tmp_path):
    # a spare pin of an unknown direction makes OpenSTA warn and leaves the chain intact; a warning is not a clean read
    library = tmp_path / "warned.lib"
    library.write_text(CASE.read_text().replace("    pin (A) {", "    pin (Q) {\n      direction : inpt;\n    }\n    pin (A) {"))
    arguments = list(CASE_ARGUMENTS)
    arguments[1] = str(library)
    assert check.main(arguments) == 1
    assert "did not read" in capsys.readouterr().err


def test_library_without_the_arc_gives_no_paths_found(tmp_path):
    # the cell keeps its function and loses its timing group, as an aged library with a left-out arc held it
    text = CASE.read_text()
    start = text.index("      timing () {")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    library = tmp_path / "no_arc.lib"
    library.write_text(text[:start] + text[end:])
    assert "related_pin" not in library.read_text()
    verilog = check.chain_verilog("case_inv", "A", "Y", [], 3)
    late, mean = check.split_reports(check.run_sta("sta", library, verilog, 0.05, 0.03, "rise"))
    print(late)
    for report in (late, mean):
        with pytest.raises(check.CheckError, match="No paths found"):
            check.path_rows(report)
