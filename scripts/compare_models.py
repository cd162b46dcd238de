#!/usr/bin/env python3
# Fresh tables of two arc models at the grid points that they share

import argparse
import json
import math
import sys
from pathlib import Path

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class CompareError(Exception):
    pass


def progress(message):
    print(f"compare_models: {message}", flush=True)


def read_model(path):
    try:
        model = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"cannot read the model {path}: {error}")
    # a committed model carries the model under its statement and digest
    if isinstance(model, dict) and "generated" in model:
        if "model" not in model:
            raise CompareError(f"{path} is a committed model without its model")
        model = model["model"]
    try:
        slews, loads = model["slews_s"], model["loads_f"]
        arcs = {}
        for arc in model["arcs"]:
            tables = arc["liberty"]
            for quantity in QUANTITIES:
                table = tables[quantity]
                if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
                    raise CompareError(f"{path}: {arc['related']} {quantity} does not fit its axes")
                for row in table:
                    for value in row:
                        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                            raise CompareError(f"{path}: {arc['related']} {quantity} holds {value!r}")
            arcs[(arc["related"], arc["output"])] = tables
        return model["cell"], slews, loads, arcs
    except (KeyError, TypeError) as error:
        raise CompareError(f"{path} is not an arc model: {error!r}")


# Indices of the points of one axis that the other has too, to a relative tolerance
def shared(first, second, tolerance):
    pairs = []
    for i, value in enumerate(first):
        for j, other in enumerate(second):
            if abs(value - other) <= tolerance * max(abs(value), abs(other)):
                pairs.append((i, j))
    return pairs


def compare(before_path, after_path, tolerance=1e-9):
    cell, slews_before, loads_before, before = read_model(before_path)
    cell_after, slews_after, loads_after, after = read_model(after_path)
    if cell != cell_after:
        raise CompareError(f"{before_path} is {cell} and {after_path} is {cell_after}")
    if set(before) != set(after):
        raise CompareError(f"{cell}: the arcs differ, {sorted(before)} against {sorted(after)}")
    slew_pairs = shared(slews_before, slews_after, tolerance)
    load_pairs = shared(loads_before, loads_after, tolerance)
    if not slew_pairs or not load_pairs:
        raise CompareError(f"{cell}: the two grids share no point")
    rows = []
    for key in sorted(before):
        for quantity in QUANTITIES:
            worst = None
            for i, k in slew_pairs:
                for j, m in load_pairs:
                    old, new = before[key][quantity][i][j], after[key][quantity][k][m]
                    change = new - old
                    if worst is None or abs(change) > abs(worst[0]):
                        worst = (change, old, slews_before[i], loads_before[j])
            change, old, slew, load = worst
            rows.append({"cell": cell, "related": key[0], "output": key[1], "quantity": quantity,
                         "points": len(slew_pairs) * len(load_pairs), "change_ps": change * 1e12,
                         "change_pct": 100.0 * change / old if old else math.inf,
                         "slew_ps": slew * 1e12, "load_ff": load * 1e15})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest change of each fresh table at the shared grid points")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("BEFORE", "AFTER"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--note", default="")
    parser.add_argument("--tolerance", type=float, default=1e-9, help="relative tolerance of a shared axis point")
    args = parser.parse_args(argv)
    rows = []
    try:
        for before, after in args.pair:
            progress(f"{before} against {after}")
            rows += compare(before, after, args.tolerance)
    except CompareError as error:
        print(f"ERROR {error}")
        return 1
    lines = [f"# {args.title}", "", "Written by `scripts/compare_models.py`. " + args.note, "",
             "| cell | arc | quantity | shared points | largest change (ps) | (%) | at slew (ps) | at load (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['related']} to {row['output']} | {row['quantity']} | {row['points']} | "
                     f"{row['change_ps']:+.3f} | {row['change_pct']:+.2f} | {row['slew_ps']:.1f} | {row['load_ff']:.2f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    progress(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
