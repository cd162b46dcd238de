# Non-unate arc check: Liberty reading, interpolation, report parsing and OpenSTA runs
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import check_non_unate as check  # noqa: E402

CASE = ROOT / "tests" / "cases" / "non_unate" / "nokit_mux.lib"
# report_dcalc of the case library at 0.08 ns and 0.011 pF, as sta/non_unate.tcl prints it
REPORT = ROOT / "tests" / "cases" / "non_unate" / "dcalc_nokit_mux.txt"

# Off the 0.02 to 0.2 ns by 0.002 to 0.02 pF grid in both axes
SLEW, LOAD = 0.08, 0.011
CASE_ARGUMENTS = ["--liberty", str(CASE), "--cell", "nokit_mux", "--related", "S", "--output", "Y", "--slew",
                  str(SLEW), "--load", str(LOAD)]

POSITIVE_WHEN = 'when : "A0&!A1";'
NEGATIVE_WHEN = 'when : "!A0&A1";'


def expected_case_delays():
    """The four S to Y delays of the case library at SLEW and LOAD, worked out from its 2 by 2 tables."""
    x = (SLEW - 0.02) / (0.2 - 0.02)
    y = (LOAD - 0.002) / (0.02 - 0.002)
    assert x == pytest.approx(1 / 3) and y == pytest.approx(0.5)

    def read(rows):
        low = rows[0][0] + y * (rows[0][1] - rows[0][0])
        high = rows[1][0] + y * (rows[1][1] - rows[1][0])
        return low + x * (high - low)

    return {
        ("rise", "rise"): read([[0.031, 0.072], [0.047, 0.095]]),
        ("fall", "fall"): read([[0.026, 0.058], [0.041, 0.079]]),
        ("fall", "rise"): read([[0.035, 0.081], [0.052, 0.103]]),
        ("rise", "fall"): read([[0.029, 0.063], [0.045, 0.086]]),
    }


def run_with(tmp_path, text, capsys, name="edited.lib"):
    library = tmp_path / name
    library.write_text(text)
    arguments = list(CASE_ARGUMENTS)
    arguments[1] = str(library)
    code = check.main(arguments)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, captured


def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    slews, loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.05]
    rows = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]]
    table = (slews, loads, rows)

    # half into the last slew interval, three quarters into the last load interval:
    # at 0.1 ns 5 + 0.75 * 3 = 7.25, at 0.5 ns 9 + 0.75 * 6 = 13.5, halfway 10.375
    assert check.bilinear(table, 0.3, 0.04) == pytest.approx(10.375, rel=1e-12)

    # a quarter into the first slew interval, 0.4 into the first load interval:
    # at 0.01 ns 1 + 0.4 * 1 = 1.4, at 0.1 ns 3 + 0.4 * 2 = 3.8, a quarter along 2.0
    assert check.bilinear(table, 0.0325, 0.0046) == pytest.approx(2.0, rel=1e-12)

    # corners and the far edge
    assert check.bilinear(table, 0.01, 0.001) == 1.0
    assert check.bilinear(table, 0.5, 0.05) == 15.0
    assert check.bilinear(table, 0.5, 0.03) == pytest.approx(12.0, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.01), (0.51, 0.01), (0.1, 0.0009), (0.1, 0.051)])
def test_bilinear_outside_the_table_fails(slew, load):
    table = ([0.01, 0.1, 0.5], [0.001, 0.01, 0.05], [[1, 2, 4], [3, 5, 8], [6, 9, 15]])
    with pytest.raises(check.CheckError, match="outside the table"):
        check.bilinear(table, slew, load)


def test_case_library_groups():
    library = check.parse_liberty(CASE.read_text())
    assert check.library_units(library) == (1e-9, 1e-12)
    cell = check.cell_of(library, "nokit_mux")
    assert check.input_pins(cell) == ["A0", "A1", "S"]
    groups = check.arc_groups(library, cell, "S", "Y")
    assert [(group["sense"], group["when"]) for group in groups] == [("positive_unate", "A0&!A1"),
                                                                    ("negative_unate", "!A0&A1")]
    assert groups[0]["tables"]["cell_rise"] == ([0.02, 0.2], [0.002, 0.02], [[0.031, 0.072], [0.047, 0.095]])
    assert check.condition_problems(groups, "S", "Y") == []
    assert [group["sense"] for group in check.arc_groups(library, cell, "A0", "Y")] == ["negative_unate"]


def test_case_library_table_delays():
    library = check.parse_liberty(CASE.read_text())
    groups = check.arc_groups(library, check.cell_of(library, "nokit_mux"), "S", "Y")
    delays = check.table_delays(groups, SLEW, LOAD)
    for pair, value in expected_case_delays().items():
        assert len(delays[pair]) == 1
        assert delays[pair][0][0] == pytest.approx(value, rel=1e-12)
    assert delays[("rise", "rise")][0][1] == "A0&!A1"
    assert delays[("rise", "fall")][0][1] == "!A0&A1"


def test_report_of_the_case_library():
    reported = check.report_delays(REPORT.read_text(), "nokit_mux", "S", "Y")
    assert reported == {("rise", "fall"): [(0.0525, "negative_unate")], ("fall", "rise"): [(0.0645, "negative_unate")],
                        ("rise", "rise"): [(0.058, "positive_unate")], ("fall", "fall"): [(0.048, "positive_unate")]}


def test_report_without_an_edge_pair_fails():
    text = REPORT.read_text()
    start = text.index("S v -> Y v")
    cut = text[:start] + text[text.index("......", start):]
    reported = check.report_delays(cut, "nokit_mux", "S", "Y")
    assert reported[("fall", "fall")] == []
    tables = {pair: [(value, "state")] for pair, value in expected_case_delays().items()}
    problems, _ = check.compare(tables, reported, "S", "Y")
    assert problems == ["OpenSTA reports no S v -> Y v arc"]


@pytest.mark.parametrize("edit, message", [
    (("Library: nokit_mux_case", "Library list: nokit_mux_case"), "unread text ahead"),
    (("Arc sense: positive_unate", "Sense: positive_unate"), "without its cell, sense and type"),
    (("Delay = 0.058000", "Delay = 0.05x"), "has Delay '0.05x'"),
    (("Delay = 0.058000", "Delay: 0.058000"), "holds 0 Delay lines"),
    (("S ^ -> Y ^", "S ^ => Y ^"), "without its edges"),
])
def test_garbled_report_fails(edit, message):
    text = REPORT.read_text()
    assert edit[0] in text
    with pytest.raises(check.CheckError, match=message):
        check.report_delays(text.replace(edit[0], edit[1], 1), "nokit_mux", "S", "Y")


def test_empty_report_fails():
    with pytest.raises(check.CheckError, match="lists no arc"):
        check.report_delays("\n", "nokit_mux", "S", "Y")


@pytest.mark.parametrize("scale, passes", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_bound_is_half_a_percent_in_both_orders(scale, passes):
    tables = {pair: [(value, "state")] for pair, value in expected_case_delays().items()}
    reported = {pair: [(value * (scale if pair == ("fall", "rise") else 1.0), "sense")]
                for pair, value in expected_case_delays().items()}
    problems, _ = check.compare(tables, reported, "S", "Y")
    assert (problems == []) == passes
    if not passes:
        assert "S v -> Y ^ (when state)" in problems[0] and "bound 0.5%" in problems[0]


def test_extra_arc_in_the_report_fails():
    tables = {pair: [(value, "state")] for pair, value in expected_case_delays().items()}
    reported = {pair: [(value, "sense")] for pair, value in expected_case_delays().items()}
    reported[("rise", "rise")].append((0.058, "sense"))
    problems, _ = check.compare(tables, reported, "S", "Y")
    assert problems == ["OpenSTA reports 2 S ^ -> Y ^ arcs where the library's senses give 1"]


def test_case_library_passes_off_the_grid(capsys):
    assert check.main(CASE_ARGUMENTS) == 0
    printed = capsys.readouterr().out
    print(printed)
    last = printed.strip().splitlines()[-1]
    assert last.startswith("PASS non-unate S to Y of nokit_mux")
    expected = expected_case_delays()
    for pair, when in [(("rise", "rise"), "A0&!A1"), (("rise", "fall"), "!A0&A1"), (("fall", "rise"), "!A0&A1"),
                       (("fall", "fall"), "A0&!A1")]:
        assert f"{check.pair_name('S', 'Y', pair)} {expected[pair]:.6g} ns (when {when})" in last


def test_positive_group_made_negative_fails(capsys, tmp_path):
    text = CASE.read_text()
    assert text.count("timing_sense : positive_unate;") == 1
    edited = text.replace("timing_sense : positive_unate;", "timing_sense : negative_unate;")
    code, captured = run_with(tmp_path, edited, capsys)
    assert code == 1
    assert "only the sense negative_unate" in captured.err
    assert "OpenSTA reports no S ^ -> Y ^ arc" in captured.err
    assert "OpenSTA reports no S v -> Y v arc" in captured.err
    assert "edited.lib nokit_mux:" in captured.err
    assert "PASS" not in captured.out


@pytest.mark.parametrize("when", [POSITIVE_WHEN, NEGATIVE_WHEN])
def test_group_without_when_fails(capsys, tmp_path, when):
    text = CASE.read_text()
    assert text.count(when) == 1
    code, captured = run_with(tmp_path, text.replace(when, ""), capsys)
    assert code == 1
    assert "S to Y timing group at line" in captured.err and "has no when" in captured.err
    assert "PASS" not in captured.out


@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.9])
def test_truncated_library_fails(capsys, tmp_path, fraction):
    text = CASE.read_text()
    code, captured = run_with(tmp_path, text[:int(len(text) * fraction)], capsys)
    assert code == 1
    assert "so it is truncated" in captured.err
    assert "PASS" not in captured.out


def test_library_without_its_last_brace_fails(capsys, tmp_path):
    text = CASE.read_text().rstrip()
    assert text.endswith("}")
    code, captured = run_with(tmp_path, text[:-1], capsys)
    assert code == 1
    assert "the file ends inside library (nokit_mux_case)" in captured.err


@pytest.mark.parametrize("edit, message", [
    (('function : "(!A0&!S) | (!A1&S)";', 'function : "(!A0&!S) | (!A1&S);'), "unreadable text"),
    (("timing_sense : negative_unate;", "timing_sense : negative_unate"), "inside the value of timing_sense"),
    (('"0.031, 0.072", \\', '"0.031, x", \\'), "is not a list of numbers"),
    (('"0.031, 0.072", \\', '"0.031", \\'), "values do not fit 2 by 2"),
    (("time_unit : \"1ns\";", "time_unit : \"1s\";"), "time_unit '1s'"),
    (("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"), "not input slew"),
    (("cell (nokit_mux)", "cell (other_mux)"), "0 cells named nokit_mux"),
    (("}\n  cell (nokit_mux)", "}}\n  cell (nokit_mux)"), "a closing brace without its group"),
])
def test_garbled_library_fails(capsys, tmp_path, edit, message):
    text = CASE.read_text()
    assert edit[0] in text
    code, captured = run_with(tmp_path, text.replace(edit[0], edit[1], 1), capsys)
    assert code == 1
    assert re.search(message, captured.err)


def test_missing_library_fails(capsys, tmp_path):
    arguments = list(CASE_ARGUMENTS)
    arguments[1] = str(tmp_path / "absent.lib")
    assert check.main(arguments) == 1
    assert "cannot read the library" in capsys.readouterr().err


def test_missing_sta_fails(capsys):
    assert check.main(CASE_ARGUMENTS + ["--sta", "/nonexistent/sta"]) == 1
    assert "cannot run OpenSTA" in capsys.readouterr().err


def test_opensta_warning_fails(capsys, tmp_path):
    # a spare pin of an unknown direction makes OpenSTA warn and leaves the arcs intact
    spare = "    pin (Q) {\n      direction : inpt;\n    }\n"
    text = CASE.read_text().replace("    pin (A0) {", spare + "    pin (A0) {", 1)
    code, captured = run_with(tmp_path, text, capsys)
    assert code == 1
    assert "OpenSTA did not run cleanly" in captured.err and "Warning" in captured.err


@pytest.mark.parametrize("related, message", [("Q", "Q is not an input"), ("A0", "only the sense negative_unate")])
def test_wrong_pin_pair_fails(capsys, related, message):
    arguments = list(CASE_ARGUMENTS)
    arguments[arguments.index("S")] = related
    assert check.main(arguments) == 1
    assert message in capsys.readouterr().err
