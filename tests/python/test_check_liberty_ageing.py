# Liberty ageing check: report parsing and bounds
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import check_liberty_ageing as check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "liberty_ageing"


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
    with pytest.raises(check.CheckError):
        check.reference_rows(table, "c", "A", "Y", "DF 0.5 after 1e+08 s")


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


def test_sigma_bound_catches_a_halved_and_a_doubled_table():
    ps = 1e-12
    assert check.judge_sigma(10 * ps, 10 * ps)[0]
    assert not check.judge_sigma(5 * ps, 10 * ps)[0]
    assert not check.judge_sigma(20 * ps, 10 * ps)[0]
    assert check.judge_sigma(11.99 * ps, 10 * ps)[0] and not check.judge_sigma(12.01 * ps, 10 * ps)[0]
    assert check.judge_sigma(8.01 * ps, 10 * ps)[0] and not check.judge_sigma(7.99 * ps, 10 * ps)[0]
    with pytest.raises(check.CheckError):
        check.judge_sigma(float("nan"), 10 * ps)


def test_monte_carlo_table_without_sigma_fails(tmp_path):
    table = tmp_path / "mc.csv"
    table.write_text("cell,quantity\nc,cell_rise\n")
    with pytest.raises(check.CheckError):
        check.monte_carlo_rows(table)
