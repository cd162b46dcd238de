# Yosys smoke map: case libraries, broken libraries and log scanning
import shutil
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import smoke_map  # noqa: E402

CASES = ROOT / "tests" / "cases" / "smoke"
CELLS = CASES / "smoke_cells.lib"
INVERTER_ONLY = CASES / "smoke_inv_only.lib"

# a log as Yosys prints it when ABC refuses a library, cut down to the lines that matter
REFUSED_LOG = """4. Executing ABC pass (technology mapping using ABC).

4.1. Extracting gate netlist of module `\\smoke' to `<abc-temp-dir>/input.blif'..
ABC: + scorr 
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
ABC: + &nf 
ABC: Error: Current library is not available.
Library with only 2 cell classes cannot be used.
** cmd error: aborting 'source /tmp/yosys-abc-AbCdEf/abc.script'
"""

CLEAN_LOG = """4. Executing ABC pass (technology mapping using ABC).
ABC: + read_lib -w build/Error/cells.lib 
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
ABC: + write_blif <abc-temp-dir>/output.blif 
   Chip area for module '\\smoke': 61.000000
Warnings: 1 unique messages, 1 total
"""


def run(capsys, *arguments):
    status = smoke_map.main(list(map(str, arguments)))
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return status, printed.out + printed.err


def test_yosys_is_on_the_path():
    assert shutil.which("yosys"), "Yosys (yosys) is not on the PATH; the smoke map requires it"


def test_case_library_passes(capsys, tmp_path):
    status, printed = run(capsys, "--liberty", CELLS, "--out", tmp_path)
    assert status == 0
    assert f"PASS smoke map onto {CELLS}: " in printed
    assert "smoke map PASS" in printed
    netlist = (tmp_path / "smoke_cells.v").read_text()
    assert "smoke_nand2" in netlist and "$_" not in netlist


def test_inverter_only_library_fails(capsys, tmp_path):
    status, printed = run(capsys, "--liberty", INVERTER_ONLY, "--out", tmp_path)
    assert status == 1
    assert f"FAIL smoke map onto {INVERTER_ONLY}: Yosys exited with status 1" in printed
    assert "Library with only 1 cell classes cannot be used." in printed


def test_each_library_is_mapped_in_turn(capsys, tmp_path):
    status, printed = run(capsys, "--liberty", INVERTER_ONLY, "--liberty", CELLS, "--out", tmp_path)
    assert status == 1
    assert f"FAIL smoke map onto {INVERTER_ONLY}" in printed
    assert f"PASS smoke map onto {CELLS}" in printed
    assert "smoke map FAIL" in printed


def test_library_without_a_buffer_fails(capsys, tmp_path):
    # ABC's mapper crashes here rather than refusing the library
    text = CELLS.read_text()
    start, end = text.index("  cell (smoke_buf)"), text.index("  cell (smoke_nand2)")
    library = tmp_path / "no_buffer.lib"
    library.write_text(text[:start] + text[end:])
    status, printed = run(capsys, "--liberty", library, "--out", tmp_path / "out")
    assert status == 1
    assert f"FAIL smoke map onto {library}: Yosys exited" in printed


def test_missing_library_fails(capsys, tmp_path):
    library = tmp_path / "absent.lib"
    status, printed = run(capsys, "--liberty", library, "--out", tmp_path)
    assert status == 1
    assert f"FAIL smoke map onto {library}: cannot read" in printed


def test_truncated_library_fails(capsys, tmp_path):
    library = tmp_path / "truncated.lib"
    text = CELLS.read_text()
    library.write_text(text[:len(text) // 2])
    status, printed = run(capsys, "--liberty", library, "--out", tmp_path / "out")
    assert status == 1
    assert f"FAIL smoke map onto {library}: Yosys exited with status 1" in printed
    assert "Syntax error in liberty file" in printed


def test_library_without_cells_fails(capsys, tmp_path):
    library = tmp_path / "empty.lib"
    library.write_text("library (empty) {\n  delay_model : table_lookup;\n}\n")
    status, printed = run(capsys, "--liberty", library, "--out", tmp_path)
    assert status == 1
    assert "holds no cell" in printed


def test_missing_yosys_fails(capsys, tmp_path):
    status, printed = run(capsys, "--liberty", CELLS, "--out", tmp_path, "--yosys", "/nonexistent/yosys")
    assert status == 1
    assert "cannot run Yosys" in printed


def test_libraries_of_one_name_are_refused(capsys, tmp_path):
    (tmp_path / "other").mkdir()
    twin = tmp_path / "other" / CELLS.name
    twin.write_text(CELLS.read_text())
    status, printed = run(capsys, "--liberty", CELLS, "--liberty", twin, "--out", tmp_path)
    assert status == 1
    assert "share a file name" in printed


def test_refused_library_log_lines_are_faults():
    faults = smoke_map.log_faults(REFUSED_LOG)
    assert [number for number, _ in faults] == [7, 8, 9]
    assert faults[1][1] == "Library with only 2 cell classes cannot be used."


def test_clean_log_has_no_faults():
    assert smoke_map.log_faults(CLEAN_LOG, ["build/Error/cells.lib"]) == []
    # the folder name alone is a fault when its path is not blanked
    assert [number for number, _ in smoke_map.log_faults(CLEAN_LOG)] == [2]


@pytest.mark.parametrize("line", [
    "ERROR: ABC failed with status B",
    "ABC: Error: Current library is not available.",
    "Warning: ABC: Merged scl conversion failed, using liberty format",
    "ABC: Warning: Detected 2 multi-output gates (for example, \"cell\").",
    "Segmentation fault (core dumped)",
])
def test_error_and_unknown_warning_lines_are_faults(line):
    assert smoke_map.log_faults(CLEAN_LOG + line + "\n", ["build/Error/cells.lib"]) == [(7, line)]


@pytest.mark.parametrize("counts, message", [
    (Counter({"smoke_inv": 3, "$_AND_": 1}), r"unmapped internal cells remain: \$_AND_ 1"),
    (Counter({"smoke_inv": 3, "$_MUX_": 2, "$_XOR_": 1}), r"\$_MUX_ 2, \$_XOR_ 1"),
    (Counter({"smoke_inv": 3, "other_nand2": 1}), "cells from outside the library: other_nand2"),
    (Counter(), "holds no cell of the library"),
])
def test_unmapped_foreign_or_no_cells_fail(counts, message):
    with pytest.raises(smoke_map.MapError, match=message):
        smoke_map.judge(counts, {"smoke_inv", "smoke_nand2", "smoke_nor2"})


def test_mapped_library_cells_pass():
    smoke_map.judge(Counter({"smoke_inv": 9, "smoke_nand2": 11}), {"smoke_inv", "smoke_nand2", "smoke_nor2"})
