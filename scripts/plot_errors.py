#!/usr/bin/env python3
"""Error histogram of the unseen-point check."""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NEEDED = ["quantity", "value_error_ps", "value_bound_ps", "shift_error_ps", "shift_bound_ps", "shift_judged", "pass"]


def read_rows(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in NEEDED if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no comparisons")
    for number, row in enumerate(rows, start=2):
        for name in NEEDED[1:5]:
            value = float(row[name])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
        if row["pass"] not in ("PASS", "FAIL") or row["shift_judged"] not in ("yes", "no"):
            raise ValueError(f"{path}:{number}: garbled pass or shift_judged field")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="CSV written by jiwear unseen")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="unseen points")
    arguments = parser.parse_args()
    try:
        rows = read_rows(arguments.csv)
    except (OSError, ValueError) as error:
        print(f"plot_errors: {error}", file=sys.stderr)
        return 1

    # errors as a share of their bound, so 1 is the limit
    value_share = [float(r["value_error_ps"]) / float(r["value_bound_ps"]) for r in rows]
    shift_share = [float(r["shift_error_ps"]) / float(r["shift_bound_ps"]) for r in rows if r["shift_judged"] == "yes"]
    print(f"plot_errors: {len(rows)} comparisons, worst value error {max(value_share):.2f} of its bound, "
          f"worst delay shift error {max(shift_share):.2f} of its bound")

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    bins = [i / 20 for i in range(0, 25)]
    axes[0].hist([min(v, 1.2) for v in value_share], bins=bins, color="tab:blue")
    axes[0].set_xlabel("delay and slew error / bound (5% or 2 ps)")
    axes[1].hist([min(v, 1.2) for v in shift_share], bins=bins, color="tab:orange")
    axes[1].set_xlabel("aged minus fresh delay error / bound (10% or 0.5 ps)")
    for axis in axes:
        axis.axvline(1.0, color="red", linestyle="--")
        axis.set_ylabel("comparisons")
    figure.suptitle(f"{arguments.title}: model against ngspice")
    figure.text(0.01, 0.01, f"scripts/plot_errors.py from {arguments.csv}", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)
    print(f"plot_errors: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
