# Tests of the fresh-table comparison of two arc models

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("compare_models", ROOT / "scripts" / "compare_models.py")
compare_models = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_models)

PS, FF = 1e-12, 1e-15


def model(slews, loads, cell_rise, cell="nand_case"):
    other = [[10 * PS] * len(loads) for _ in slews]
    tables = {"cell_rise": cell_rise, "rise_transition": other, "cell_fall": other, "fall_transition": other}
    return {"cell": cell, "slews_s": slews, "loads_f": loads,
            "arcs": [{"related": "A", "output": "Y", "liberty": tables}]}


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return str(path)


def test_largest_change_at_shared_points_in_both_orders(tmp_path):
    # the after grid has an extra load; the shared points are (10, 20) ps x (1, 4) fF
    before = model([10 * PS, 20 * PS], [1 * FF, 4 * FF], [[100 * PS, 200 * PS], [150 * PS, 250 * PS]])
    after = model([10 * PS, 20 * PS], [1 * FF, 2 * FF, 4 * FF],
                  [[101 * PS, 999 * PS, 197 * PS], [150 * PS, 999 * PS, 250.5 * PS]])
    rows = compare_models.compare(write(tmp_path, "b.json", before), write(tmp_path, "a.json", after))
    rise = next(row for row in rows if row["quantity"] == "cell_rise")
    assert rise["points"] == 4
    assert rise["change_ps"] == pytest.approx(-3.0)
    assert rise["change_pct"] == pytest.approx(-1.5)
    assert (rise["slew_ps"], rise["load_ff"]) == (pytest.approx(10.0), pytest.approx(4.0))
    back = compare_models.compare(write(tmp_path, "a2.json", after), write(tmp_path, "b2.json", before))
    assert next(row for row in back if row["quantity"] == "cell_rise")["change_ps"] == pytest.approx(3.0)


def test_other_cell_disjoint_grids_and_garbled_models_fail(tmp_path):
    good = model([10 * PS, 20 * PS], [1 * FF, 4 * FF], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]])
    other_cell = model([10 * PS, 20 * PS], [1 * FF, 4 * FF], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]], cell="nor_case")
    disjoint = model([11 * PS, 21 * PS], [1.5 * FF, 4.5 * FF], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]])
    short = model([10 * PS, 20 * PS], [1 * FF, 4 * FF], [[1 * PS, 2 * PS]])
    garbled_value = model([10 * PS, 20 * PS], [1 * FF, 4 * FF], [[1 * PS, "x"], [3 * PS, 4 * PS]])
    base = write(tmp_path, "good.json", good)
    for name, data, words in [("other.json", other_cell, "nor_case"), ("disjoint.json", disjoint, "share no point"),
                              ("short.json", short, "does not fit"), ("value.json", garbled_value, "holds"),
                              ("text.json", "{not json", "cannot read")]:
        with pytest.raises(compare_models.CompareError, match=words):
            compare_models.compare(base, write(tmp_path, name, data))


def test_points_within_the_tolerance_are_shared(tmp_path):
    before = model([10 * PS, 20 * PS], [1 * FF, 4 * FF], [[100 * PS, 200 * PS], [150 * PS, 250 * PS]])
    after = model([10 * PS, 20 * PS], [1 * FF, 4.0002 * FF], [[100 * PS, 202 * PS], [150 * PS, 250 * PS]])
    assert compare_models.compare(write(tmp_path, "b.json", before), write(tmp_path, "a.json", after))[0]["points"] == 2
    rows = compare_models.compare(write(tmp_path, "b.json", before), write(tmp_path, "a.json", after), 1e-4)
    assert rows[0]["points"] == 4
    # just inside and just past a relative tolerance of 4.9e-5 (the loads differ by 0.0002 in 4.0002)
    assert compare_models.compare(write(tmp_path, "b.json", before), write(tmp_path, "a.json", after), 5.0e-5)[0]["points"] == 4
    assert compare_models.compare(write(tmp_path, "b.json", before), write(tmp_path, "a.json", after), 4.9e-5)[0]["points"] == 2
    assert rows[0]["change_ps"] == pytest.approx(2.0)
    with pytest.raises(compare_models.CompareError, match="share no point"):
        compare_models.compare(write(tmp_path, "b.json", before), write(tmp_path, "c.json",
                               model([11 * PS, 21 * PS], [1.5 * FF, 4.5 * FF], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]])), 1e-4)
