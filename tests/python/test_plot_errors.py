# Error histogram script
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "plot_errors.py"
HEADER = ("cell,related,output,quantity,slew_ps,load_ff,label,fresh_model_ps,fresh_ngspice_ps,aged_model_ps,"
          "aged_ngspice_ps,value_error_ps,value_bound_ps,shift_model_ps,shift_ngspice_ps,shift_error_ps,shift_bound_ps,"
          "shift_judged,pass")


def run(tmp_path, text):
    source = tmp_path / "points.csv"
    source.write_text(text)
    out = tmp_path / "errors.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "--out", str(out)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, out


def row(value_error, shift_error, judged="yes", verdict="PASS"):
    return f'c,A,Y,cell_rise,10,1,"p",100,100,105,104,{value_error},5,5,4,{shift_error},0.5,{judged},{verdict}\n'


def test_writes_the_histogram_and_names_the_worst(tmp_path):
    result, out = run(tmp_path, HEADER + "\n" + row(1.0, 0.2) + row(4.0, 0.1) + row(2.0, 0.4, judged="no"))
    assert result.returncode == 0
    assert out.exists()
    assert "worst value error 0.80" in result.stdout
    assert "worst delay shift error 0.40" in result.stdout


def test_worst_is_found_in_either_order(tmp_path):
    first, _ = run(tmp_path, HEADER + "\n" + row(4.0, 0.1) + row(1.0, 0.3))
    second, _ = run(tmp_path, HEADER + "\n" + row(1.0, 0.3) + row(4.0, 0.1))
    assert "worst value error 0.80" in first.stdout and "worst value error 0.80" in second.stdout
    assert "worst delay shift error 0.60" in first.stdout and "worst delay shift error 0.60" in second.stdout


def test_missing_column_fails(tmp_path):
    result, out = run(tmp_path, HEADER.replace(",pass", "") + "\n" + row(1.0, 0.1).rsplit(",", 1)[0] + "\n")
    assert result.returncode != 0
    assert not out.exists()


def test_garbled_number_fails(tmp_path):
    result, _ = run(tmp_path, HEADER + "\n" + row("nan", 0.1))
    assert result.returncode != 0


def test_empty_file_fails(tmp_path):
    result, _ = run(tmp_path, HEADER + "\n")
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.csv"), "--out", str(tmp_path / "x.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
