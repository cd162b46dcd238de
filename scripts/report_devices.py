#!/usr/bin/env python3
# Device fit report

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Stands for the commit while reports are compared. NUL is used because no name in the JSON files carries it.
BLANK = "\0"


class ReportError(Exception):
    pass


def progress(message):
    print(f"report_devices: {message}", flush=True)


# Reading

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where} is {value}, not a finite number")
    return float(value)


def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ReportError(f"{where}: no '{key}'")
    return table[key]


def name(table, key, where):
    value = field(table, key, where)
    if not isinstance(value, str) or not value:
        raise ReportError(f"{where}: '{key}' is {value!r}, not a name")
    return value


def read_fit(table, where):
    fit = {key: number(field(table, key, where), f"{where} {key}")
           for key in ("vth_v", "alpha", "k_a_per_v_alpha", "rms_relative", "points")}
    if fit["points"] < 4 or fit["points"] != int(fit["points"]):
        raise ReportError(f"{where}: {fit['points']} fit points")
    if fit["alpha"] <= 0 or fit["k_a_per_v_alpha"] <= 0 or fit["rms_relative"] < 0:
        raise ReportError(f"{where}: alpha, K or rms out of range")
    return fit


def millivolts(value, where):
    return round(number(value, where) * 1000, 6)


def read_flavour(table, run, where):
    flavour = {key: name(table, key, where) for key in ("model", "type")}
    where = f"{where} {flavour['model']}"
    if flavour["type"] not in ("nmos", "pmos"):
        raise ReportError(f"{where}: type '{flavour['type']}'")
    for key in ("length_nm", "width_nm"):
        flavour[key] = number(field(table, key, where), f"{where} {key}")
    cells = field(table, "cells", where)
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise ReportError(f"{where}: cells is {cells!r}")
    flavour["cells"] = cells
    flavour["fit"] = read_fit(field(table, "fit", where), f"{where} fit")
    flavour["half_drain"] = read_fit(field(table, "half_drain", where), f"{where} half_drain")

    # threshold at each series source value
    shifts = {}
    for entry in field(table, "vth_by_shift", where):
        shifts[millivolts(field(entry, "shift_v", where), f"{where} shift_v")] = number(
            field(entry, "vth_v", where), f"{where} vth_v")
    if sorted(shifts) != run["shifts_mv"]:
        raise ReportError(f"{where}: series source values {sorted(shifts)} mV, the file lists {run['shifts_mv']} mV")
    flavour["vth_by_shift"] = shifts
    slope = number(field(table, "shift_slope", where), f"{where} shift_slope")
    if abs(slope - 1.0) > run["shift_slope_bound"]:
        raise ReportError(f"{where}: shift slope {slope} misses 1 by more than {run['shift_slope_bound']}")
    flavour["shift_slope"] = slope
    return flavour


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"device fit file {path} does not exist")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"device fit file {path} does not parse: {error}") from None
    where = str(path)
    run = {key: name(data, key, where) for key in ("kit", "corner", "process", "section")}
    for key in ("vdd_v", "temp_c", "fit_fraction", "gate_step_v", "gate_headroom_v", "shift_slope_bound"):
        run[key] = number(field(data, key, where), f"{where} {key}")
    shifts = field(data, "shifts_v", where)
    if not isinstance(shifts, list) or len(shifts) < 2:
        raise ReportError(f"{where}: shifts_v is {shifts!r}")
    run["shifts_mv"] = sorted(millivolts(shift, f"{where} shifts_v") for shift in shifts)
    flavours = field(data, "flavours", where)
    if not isinstance(flavours, list) or not flavours:
        raise ReportError(f"{where}: no flavours")
    run["flavours"] = [read_flavour(entry, run, where) for entry in flavours]
    run["path"] = display_path(path)
    return run


def display_path(path):
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).name


# Writing

def command(run):
    return f"jiwear devices --kit kits/{run['kit']}.toml --corner {run['corner']} --out {run['path']}"


def flavour_rows(run):
    rows = []
    for flavour in run["flavours"]:
        fit, half = flavour["fit"], flavour["half_drain"]
        rows.append(f"| {flavour['model']} | {flavour['type']} | {flavour['width_nm']:g} | "
                    f"{flavour['length_nm']:g} | {fit['vth_v'] * 1e3:.1f} | {fit['alpha']:.3f} | "
                    f"{fit['k_a_per_v_alpha'] * 1e6:.3f} | {fit['rms_relative'] * 100:.2f} | {int(fit['points'])} | "
                    f"{half['vth_v'] * 1e3:.1f} | {half['alpha']:.3f} |")
    return rows


def shift_rows(run):
    rows = []
    for flavour in run["flavours"]:
        values = " | ".join(f"{flavour['vth_by_shift'][shift] * 1e3:.1f}" for shift in run["shifts_mv"])
        rows.append(f"| {flavour['model']} | {flavour['width_nm']:g} | {flavour['length_nm']:g} | {values} | "
                    f"{flavour['shift_slope']:.4f} |")
    return rows


def report(runs, commit):
    runs = sorted(runs, key=lambda run: (run["kit"], run["corner"]))
    common = {}
    for key in ("fit_fraction", "gate_step_v", "gate_headroom_v", "shift_slope_bound", "shifts_mv"):
        values = {repr(run[key]) for run in runs}
        if len(values) != 1:
            raise ReportError(f"the files differ in {key}: {', '.join(sorted(values))}")
        common[key] = runs[0][key]
    fraction, step, bound = common["fit_fraction"], common["gate_step_v"], common["shift_slope_bound"]
    shifts = ", ".join(f"{shift:g}" for shift in common["shifts_mv"])
    headroom, largest = common["gate_headroom_v"] * 1e3, max(common["shifts_mv"])
    paths = ", ".join(f"`{run['path']}`" for run in runs)

    lines = [
        f"Generated by `scripts/report_devices.py` from {paths}, written by the build of commit {commit}.",
        "",
        "# Device fits",
        "",
        "Each device flavour of the kit's configured cells is simulated at every width and length that those "
        "cells use. Each device is written as a one-transistor subcircuit and passed through the shifted-netlist "
        "writer that every cell netlist goes through, so its gate-series source is the one that the cells get. "
        "`decks/device.sp` loads the kit's models once, sets that source by `alter` and sweeps the gate in "
        f"{step * 1e3:g} mV steps at a drain bias of "
        f"|Vds| = Vdd and of Vdd/2. The series source takes the values {shifts} mV.",
        "",
        "The alpha-power law Id = K·(W/L)·(|Vgs| − Vth)^α is fitted in saturation (|Vds| = Vdd) by "
        "Levenberg-Marquardt on the relative residual. The fit region holds the points whose current lies "
        f"between {fraction * 100:g}% of the zero-shift current at |Vgs| = Vdd and that current itself. "
        "Because the region is set by current, it moves with the series source, and a source that works "
        f"moves the fitted Vth by its own value. The gate sweep runs {headroom:g} mV past Vdd, so that the "
        f"curve shifted by {largest:g} mV still reaches the top of the region. K is given for W/L = 1, and the "
        "rms column is the rms relative residual over the region. The columns at Vdd/2 come from the same fit "
        "against that sweep's own current at |Vgs| = Vdd.",
        "",
        "The shift slope is the least-squares slope of Vth against the series source value. It must be 1 "
        f"within {bound * 100:g}% for both device types, because a positive source weakens nMOS and pMOS "
        "devices alike. A source of the wrong sense in the writer gives a slope of −1 and fails.",
        "",
        "To remake this report, you run `make devices`, which runs the command named in each section and then the "
        "following, with the commit of the build in COMMIT:",
        "",
        "```",
        f"python scripts/report_devices.py --out reports/devices.md --commit COMMIT {' '.join(run['path'] for run in runs)}",
        "```",
    ]
    for run in runs:
        lines += [
            "",
            f"## {run['kit']} {run['corner']}",
            "",
            f"Process {run['process']} (model section {run['section']}), Vdd {run['vdd_v']:g} V, "
            f"{run['temp_c']:g} °C, made by `{command(run)}`.",
            "",
            "| flavour | type | W (nm) | L (nm) | Vth (mV) | α | K (µA/V^α) | rms (%) | points "
            "| Vth at Vdd/2 (mV) | α at Vdd/2 |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
            *flavour_rows(run),
            "",
            "| flavour | W (nm) | L (nm) | "
            + " | ".join(f"Vth at {shift:g} mV (mV)" for shift in run["shifts_mv"]) + " | slope |",
            "|---|---|---|" + "---|" * len(run["shifts_mv"]) + "---|",
            *shift_rows(run),
        ]
    return "\n".join(lines) + "\n"


def named_commit(out, blanked, commit):
    # The existing report is kept only if it matches the blanked text outside the commit, so any other edit
    # or an unreadable file is rewritten. Its commit must be one word, the same wherever the report names it.
    try:
        old = out.read_bytes().decode("utf-8")
    except (FileNotFoundError, UnicodeDecodeError):
        return None
    if old == blanked.replace(BLANK, commit):
        return commit
    first, *rest = map(re.escape, blanked.split(BLANK))
    pattern = first + r"(?P<commit>\S+)" + "(?P=commit)".join(rest)
    match = re.fullmatch(pattern, old)
    return match["commit"] if match else None


def replace(out, text):
    partial = out.with_name(f".{out.name}.partial")
    try:
        partial.write_bytes(text.encode("utf-8"))
        os.replace(partial, out)
    finally:
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the device fit report from jiwear devices JSON files.")
    parser.add_argument("files", nargs="+", help="JSON files written by jiwear devices, one a kit and corner")
    parser.add_argument("--out", default="reports/devices.md", help="Markdown file to write")
    parser.add_argument("--commit", required=True, help="commit of the jiwear build that wrote the files")
    arguments = parser.parse_args(argv)

    try:
        runs = []
        for path in arguments.files:
            progress(f"reading {path}")
            runs.append(read_run(path))
        seen = [(run["kit"], run["corner"]) for run in runs]
        repeated = sorted({pair for pair in seen if seen.count(pair) > 1})
        if repeated:
            raise ReportError(f"kit and corner given twice: {repeated}")
        commit = arguments.commit.strip()
        if not commit:
            raise ReportError("--commit is empty")
        blanked = report(runs, BLANK)
    except ReportError as error:
        print(f"report_devices: error: {error}", file=sys.stderr, flush=True)
        return 1

    out = Path(arguments.out)
    kept = named_commit(out, blanked, commit)
    if kept is not None:
        progress(f"figures unchanged, kept {out} as written by the build of commit {kept}")
        return 0

    # write beside the report and rename
    out.parent.mkdir(parents=True, exist_ok=True)
    replace(out, blanked.replace(BLANK, commit))
    progress(f"wrote {out} from {len(runs)} file(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
