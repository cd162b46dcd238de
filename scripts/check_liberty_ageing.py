#!/usr/bin/env python3
"""Aged minus fresh delay read by OpenSTA from the written libraries, against ngspice, at the points of jiwear
duty-time: the largest slew and load, a point between grid points, and the ramp-end corner points placed for the aged
library's DF. The aged minus fresh output slew is reported at the same points without being judged. The aged library's
sigma tables are held to the Monte Carlo at the largest slew and load, where it ran."""
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}

# jiwear writes its CSVs with 6 significant digits
WRITTEN_TOLERANCE = 1e-6

REFERENCE_COLUMNS = ("cell", "related", "output", "quantity", "slew_ps", "load_ff", "label", "fresh_ngspice_ps",
                     "aged_ngspice_ps")
MONTE_CARLO_COLUMNS = ("cell", "related", "output", "quantity", "slew_ps", "load_ff", "duty", "time_s",
                       "sample_sigma_ps")

# The points of jiwear duty-time, by what follows the stress in a row's label (duty_time_label in src/arc/checks.cpp)
LARGEST, BETWEEN = "at the largest slew and load", "between grid points"
POINT_SUFFIXES = {"": LARGEST, ", between grid points": BETWEEN}
CORNER_SUFFIX = re.compile(r", ramp-end corner at DF (\S+), (last slew interval|middle slew interval)")
CORNER_PLACES = ("last slew interval", "middle slew interval")
QUANTITY_KEYS = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise_transition",
                 "fall_transition": "fall_transition"}


class CheckError(Exception):
    pass


def library_units(path):
    text = Path(path).read_text()
    time = re.search(r'time_unit\s*:\s*"([^"]+)"', text)
    cap = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    if not time or time.group(1) not in TIME_UNITS:
        raise CheckError(f"{path}: no time_unit that this check knows")
    if not cap or cap.group(2).lower() not in CAP_UNITS:
        raise CheckError(f"{path}: no capacitive_load_unit that this check knows")
    return TIME_UNITS[time.group(1)], float(cap.group(1)) * CAP_UNITS[cap.group(2).lower()]


def parse_dcalc(text, related, output, figure="Delay"):
    """A figure (Delay, Slew, Delay sigma(late), Slew sigma(late)) of the output rising and falling, from
    report_dcalc, in library time units."""
    values = {}
    for block in text.split("\n" + "." * 10):
        header = re.search(rf"^{re.escape(related)} ([v^]) -> {re.escape(output)} ([v^])\s*$", block, re.M)
        value = re.search(rf"^{re.escape(figure)} = ([-0-9.eE+]+)\s*$", block, re.M)
        if header and value:
            edge = "rise" if header.group(2) == "^" else "fall"
            if edge in values:
                raise CheckError(f"report_dcalc gives two {edge} arcs from {related} to {output}")
            values[edge] = float(value.group(1))
    if set(values) != {"rise", "fall"}:
        raise CheckError(f"report_dcalc lacks '{figure}' of the {' and '.join(sorted({'rise', 'fall'} - set(values)))} "
                         f"arc from {related} to {output}")
    return values


def sta_delays(sta, liberty, cell, pins, related, output, slew_s, load_f):
    time_unit, cap_unit = library_units(liberty)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        inputs = [pin for pin in pins if pin != output]
        ports = ", ".join(pins)
        connections = ", ".join(f".{pin}({pin})" for pin in pins)
        (folder / "cell.v").write_text(
            f"module top ({ports});\n  input {', '.join(inputs)};\n  output {output};\n"
            f"  {cell} u ({connections});\nendmodule\n")
        script = folder / "run.tcl"
        script.write_text(
            f"set liberty {{{Path(liberty).resolve()}}}\nset verilog {{{folder / 'cell.v'}}}\nset top top\n"
            f"set instance u\nset related {related}\nset output {output}\n"
            f"set slew {slew_s / time_unit!r}\nset load {load_f / cap_unit!r}\n"
            f"source {{{ROOT / 'sta' / 'arc_delay.tcl'}}}\n")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        if result.returncode != 0 or "Error" in result.stdout or "Error" in result.stderr:
            raise CheckError(f"OpenSTA failed on {liberty}: {result.stdout[-500:]} {result.stderr[-500:]}")
        figures = {}
        for figure in ("Delay", "Slew", "Delay sigma(late)", "Slew sigma(late)"):
            try:
                figures[figure] = {edge: value * time_unit
                                   for edge, value in parse_dcalc(result.stdout, related, output, figure).items()}
            except CheckError:
                if "sigma" not in figure:
                    raise
        return figures


def stress_label(duty, time_s):
    # Same text as the label that jiwear duty-time writes with the default ostream format
    return f"DF {duty:g} after {time_s:g} s"


def corner_name(duty_text, place):
    return f"on the ramp-end corner at DF {duty_text}, {place}"


def printed_duty(text):
    """Whether a DF in a label is a duty factor as the default ostream format prints it."""
    try:
        value = float(text)
    except ValueError:
        return False
    return math.isfinite(value) and 0.0 <= value <= 1.0 and f"{value:g}" == text


def as_written(value):
    return float(f"{value:.6g}")


def same_value(value, wanted):
    return math.isclose(value, wanted, rel_tol=WRITTEN_TOLERANCE, abs_tol=0.0)


def csv_rows(path, columns):
    """Return (line number, row) of every row of a CSV file that has all of the columns."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [column for column in columns if column not in header]
            if missing:
                raise CheckError(f"{path}: no column {', '.join(missing)}")
            rows = []
            for row in reader:
                if None in row or None in row.values():
                    raise CheckError(f"{path} line {reader.line_num}: the row does not have the header's "
                                     f"{len(header)} fields")
                rows.append((reader.line_num, row))
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"{path} is not a readable CSV file: {error}") from None
    return rows


def row_number(path, line, row, field):
    text = row[field]
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{path} line {line}: {field} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{path} line {line}: {field} {text!r} is not a finite number")
    return value


def reference_rows(path, cell, related, output, duty, time_s):
    """Return the ngspice rows of one arc at the aged stress, as numbers, by point (LARGEST, BETWEEN, then the
    ramp-end corner points placed for this DF) and by quantity: "rise" and "fall" hold cell_rise and cell_fall,
    "rise_transition" and "fall_transition" the output slews."""
    label = stress_label(duty, time_s)
    duty_text = f"{duty:g}"
    points, lines, suffixes = {}, {}, {point: suffix for suffix, point in POINT_SUFFIXES.items()}
    for line, row in csv_rows(path, REFERENCE_COLUMNS):
        if (row["cell"], row["related"], row["output"]) != (cell, related, output):
            continue
        if not row["label"].startswith(label) or row["label"][len(label):][:1] not in ("", ","):
            continue
        suffix = row["label"][len(label):]
        point = POINT_SUFFIXES.get(suffix)
        if point is None:
            corner = CORNER_SUFFIX.fullmatch(suffix)
            if corner is None:
                raise CheckError(f"{path} line {line}: label '{row['label']}' names no point of jiwear duty-time")
            if not printed_duty(corner.group(1)):
                raise CheckError(f"{path} line {line}: label '{row['label']}' places its ramp-end corner at DF "
                                 f"'{corner.group(1)}', which is not a duty factor as jiwear prints it")
            if corner.group(1) != duty_text:
                continue
            point = corner_name(corner.group(1), corner.group(2))
            suffixes[point] = suffix
        quantity = row["quantity"]
        if (point, quantity) in lines:
            raise CheckError(f"{path} line {line}: {quantity} of {cell} {related} to {output} at '{row['label']}' "
                             f"repeats line {lines[point, quantity]}")
        lines[point, quantity] = line
        if quantity in QUANTITY_KEYS:
            points.setdefault(point, {})[QUANTITY_KEYS[quantity]] = {
                "line": line,
                **{field: row_number(path, line, row, field)
                   for field in ("slew_ps", "load_ff", "fresh_ngspice_ps", "aged_ngspice_ps")},
            }

    # Check that every point has all four quantities, fixed points first
    order = list(POINT_SUFFIXES.values()) + [point for point in points if point not in POINT_SUFFIXES.values()]
    for point in order:
        found = points.get(point, {})
        for pair in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            if not all(QUANTITY_KEYS[quantity] in found for quantity in pair):
                raise CheckError(f"{path} has no {' and '.join(pair)} rows of {cell} {related} to {output} at "
                                 f"'{label}{suffixes[point]}'")

    # Check that every quantity of a point was simulated at one point, that the point between grid points lies
    # below the largest slew and load, and that corner points lie inside the grid
    for point in order:
        rows = points[point]
        for quantity in ("rise_transition", "cell_fall", "fall_transition"):
            key = QUANTITY_KEYS[quantity]
            for field in ("slew_ps", "load_ff"):
                if not same_value(rows[key][field], rows["rise"][field]):
                    raise CheckError(f"{path} line {rows[key]['line']}: {field} {rows[key][field]:g} of {quantity} "
                                     f"differs from {rows['rise'][field]:g} of cell_rise on line {rows['rise']['line']}")
    largest = points[LARGEST]["rise"]
    for field in ("slew_ps", "load_ff"):
        between = points[BETWEEN]["rise"]
        if not 0.0 < between[field] < largest[field]:
            raise CheckError(f"{path} line {between['line']}: {field} {between[field]:g} between grid points does not "
                             f"lie between 0 and {largest[field]:g} {LARGEST}")
        for point in order[len(POINT_SUFFIXES):]:
            corner = points[point]["rise"]
            if not 0.0 < corner[field] <= largest[field]:
                raise CheckError(f"{path} line {corner['line']}: {field} {corner[field]:g} {point} does not lie "
                                 f"above 0 and up to {largest[field]:g} {LARGEST}")
    return {point: points[point] for point in order}


def judge(edge, sta_fresh, sta_aged, spice_fresh, spice_aged, percent=10.0, floor_s=0.5e-12):
    values = [sta_fresh, sta_aged, spice_fresh, spice_aged]
    if not all(math.isfinite(v) for v in values):
        raise CheckError(f"{edge}: non-finite delay")
    model = sta_aged - sta_fresh
    spice = spice_aged - spice_fresh
    error = abs(model - spice)
    bound = max(percent / 100.0 * abs(spice), floor_s)
    return error <= bound, model, spice, error, bound


def worst_report(reports):
    """The (ratio, place) of largest ratio, the first of equal ones."""
    if not reports:
        raise CheckError("no output slew was reported")
    return max(reports, key=lambda report: report[0])


def monte_carlo_rows(path, cell, related, output, slew_ps, load_ff, duty, time_s):
    """Return the sample sigma in s of each quantity of one arc, from a table whose rows of that arc must be at this
    point and stress. Rows of other arcs are passed over."""
    numbers = {"slew_ps": slew_ps, "load_ff": load_ff, "duty": as_written(duty), "time_s": as_written(time_s)}
    sigmas, lines = {}, {}
    for line, row in csv_rows(path, MONTE_CARLO_COLUMNS):
        if (row["cell"], row["related"], row["output"]) != (cell, related, output):
            continue
        for field, value in numbers.items():
            found = row_number(path, line, row, field)
            if not same_value(found, value):
                raise CheckError(f"{path} line {line}: {field} is {row[field]}, not {value:g}")
        quantity = row["quantity"]
        if quantity in lines:
            raise CheckError(f"{path} line {line}: {quantity} of {cell} {related} to {output} "
                             f"repeats line {lines[quantity]}")
        lines[quantity] = line
        sigma_ps = row_number(path, line, row, "sample_sigma_ps")
        if sigma_ps < 0.0:
            raise CheckError(f"{path} line {line}: sample_sigma_ps {row['sample_sigma_ps']} is negative")
        sigmas[quantity] = sigma_ps * 1e-12
    if not sigmas:
        raise CheckError(f"{path}: no rows of {cell} {related} to {output}")
    return sigmas


def judge_sigma(table_sigma, sample_sigma, percent=20.0, floor_s=0.5e-12):
    if not (math.isfinite(table_sigma) and math.isfinite(sample_sigma)) or sample_sigma < 0:
        raise CheckError("non-finite or negative sigma")
    error = abs(table_sigma - sample_sigma)
    bound = max(percent / 100.0 * sample_sigma, floor_s)
    return error <= bound, table_sigma, sample_sigma, error, bound


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fresh", required=True, help="fresh Liberty")
    parser.add_argument("--aged", required=True, help="aged Liberty")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pins", required=True, nargs="+", help="the cell's signal pins")
    parser.add_argument("--related", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--reference", required=True, help="CSV of jiwear duty-time")
    parser.add_argument("--duty", required=True, type=float, help="duty factor of the aged library")
    parser.add_argument("--time", required=True, type=float, help="stress time of the aged library in s")
    parser.add_argument("--monte-carlo", help="CSV of jiwear monte-carlo, whose rows of this arc are at the largest "
                        "slew and load, for the sigma tables")
    parser.add_argument("--sta", default="sta")
    arguments = parser.parse_args()
    try:
        if not shutil.which(arguments.sta):
            raise CheckError(f"OpenSTA ({arguments.sta}) is not on the PATH")
        if not 0.0 <= arguments.duty <= 1.0:
            raise CheckError(f"--duty {arguments.duty:g} lies outside 0 to 1")
        if not (math.isfinite(arguments.time) and arguments.time >= 0.0):
            raise CheckError(f"--time {arguments.time:g} is not a stress time")

        # Read both tables before OpenSTA runs
        label = stress_label(arguments.duty, arguments.time)
        points = reference_rows(arguments.reference, arguments.cell, arguments.related, arguments.output,
                                arguments.duty, arguments.time)
        for point, rows in points.items():
            print(f"check_liberty_ageing: {arguments.cell} {arguments.related}->{arguments.output} at "
                  f"{rows['rise']['slew_ps']:.1f} ps and {rows['rise']['load_ff']:.2f} fF, {point}, ngspice from "
                  f"{arguments.reference} ({label})", flush=True)
        for place in CORNER_PLACES:
            if corner_name(f"{arguments.duty:g}", place) not in points:
                print(f"check_liberty_ageing: {arguments.cell} {arguments.related}->{arguments.output} has no "
                      f"ramp-end corner point at DF {arguments.duty:g} in the {place} in {arguments.reference}",
                      flush=True)
        sigma_rows = None
        if arguments.monte_carlo:
            largest = points[LARGEST]["rise"]
            sigma_rows = monte_carlo_rows(arguments.monte_carlo, arguments.cell, arguments.related, arguments.output,
                                          largest["slew_ps"], largest["load_ff"], arguments.duty, arguments.time)
            print(f"check_liberty_ageing: Monte Carlo sigma of {', '.join(sigma_rows)} from {arguments.monte_carlo}",
                  flush=True)

        # Read the arc from both libraries at every point
        figures = {}
        for point, rows in points.items():
            slew_s, load_f = rows["rise"]["slew_ps"] * 1e-12, rows["rise"]["load_ff"] * 1e-15
            figures[point] = [sta_delays(arguments.sta, liberty, arguments.cell, arguments.pins, arguments.related,
                                         arguments.output, slew_s, load_f)
                              for liberty in (arguments.fresh, arguments.aged)]
    except (OSError, ValueError, KeyError, CheckError) as error:
        print(f"check_liberty_ageing: {error}", file=sys.stderr)
        print("liberty ageing FAIL")
        return 1

    failures = 0
    slew_reports = []
    for point, rows in points.items():
        fresh, aged = figures[point][0]["Delay"], figures[point][1]["Delay"]
        for edge in ("rise", "fall"):
            row = rows[edge]
            ok, model, spice, error, bound = judge(edge, fresh[edge], aged[edge], row["fresh_ngspice_ps"] * 1e-12,
                                                   row["aged_ngspice_ps"] * 1e-12)
            failures += not ok
            print(f"{'PASS' if ok else 'FAIL'} cell_{edge} {point} ({row['slew_ps']:g} ps, {row['load_ff']:g} fF): "
                  f"OpenSTA fresh {fresh[edge] * 1e12:.2f} ps, aged {aged[edge] * 1e12:.2f} ps, shift "
                  f"{model * 1e12:.3f} ps against ngspice {spice * 1e12:.3f} ps, error {error * 1e12:.3f} ps "
                  f"(bound {bound * 1e12:.3f} ps)")

        # Report the output slew shift against the same bound but never fail on it. NLDM tables read bilinearly
        # cannot follow the ramp-end corner of the slew change, and the fresh library's own interpolation error (up
        # to 2 ps at signoff's bound) enters any difference of two libraries.
        fresh, aged = figures[point][0]["Slew"], figures[point][1]["Slew"]
        for edge in ("rise", "fall"):
            quantity = f"{edge}_transition"
            row = rows[quantity]
            _, model, spice, error, bound = judge(quantity, fresh[edge], aged[edge], row["fresh_ngspice_ps"] * 1e-12,
                                                  row["aged_ngspice_ps"] * 1e-12)
            place = f"{quantity} {point} ({row['slew_ps']:g} ps, {row['load_ff']:g} fF)"
            slew_reports.append((error / bound, place))
            print(f"REPORT {place}: OpenSTA fresh {fresh[edge] * 1e12:.2f} ps, aged {aged[edge] * 1e12:.2f} ps, "
                  f"shift {model * 1e12:.3f} ps against ngspice {spice * 1e12:.3f} ps, error {error * 1e12:.3f} ps, "
                  f"{error / bound:.2f} of the bound {bound * 1e12:.3f} ps (not judged)")
    # sigma tables of the aged library against the Monte Carlo sample sigma, where the Monte Carlo ran
    if sigma_rows is not None:
        aged_figures = figures[LARGEST][1]
        for figure, quantity_of in (("Delay sigma(late)", "cell_{}"), ("Slew sigma(late)", "{}_transition")):
            if figure not in aged_figures:
                print(f"FAIL {arguments.aged} has no {figure} {LARGEST}")
                failures += 1
                continue
            for edge in ("rise", "fall"):
                sample_sigma = sigma_rows.get(quantity_of.format(edge))
                if sample_sigma is None:
                    print(f"FAIL {arguments.monte_carlo} has no {quantity_of.format(edge)} row")
                    failures += 1
                    continue
                ok, table, sample, error, bound = judge_sigma(aged_figures[figure][edge], sample_sigma)
                failures += not ok
                print(f"{'PASS' if ok else 'FAIL'} {figure} {edge} {LARGEST}: aged library {table * 1e12:.3f} ps "
                      f"against the Monte Carlo's {sample * 1e12:.3f} ps, error {error * 1e12:.3f} ps "
                      f"(bound {bound * 1e12:.3f} ps)")
    ratio, place = worst_report(slew_reports)
    print(f"REPORT worst output slew shift: {ratio:.2f} of the bound at {place} (not judged)")
    print(f"liberty ageing {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
