#!/usr/bin/env python3
# Shift table check against the reference

import argparse
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

REFERENCE_SCRIPT = Path(__file__).resolve().parent / "reference_shifts.py"

RELATIVE_BOUND = 0.01
DUTY_BOUND = 1e-9

# Field names of each program's table
JIWEAR_FIELDS = {"name": "name", "type": "type", "gate": "gate", "duty": "duty",
                 "mu_b": "mu_b_mv", "sigma_b": "sigma_b_mv"}
REFERENCE_FIELDS = {"name": "name", "type": "type", "gate": "gate", "duty": "device_duty",
                    "mu_b": "mu_b_mv", "sigma_b": "sigma_b_mv"}


class TableError(Exception):
    pass


def progress(message):
    print(f"check_shift_table: {message}", flush=True)


# Table reading

def reject_repeated_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise TableError(f"key {', '.join(repeated)} appears twice in one object")
    return dict(pairs)


def finite_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise TableError(f"{where} is {value}, not a finite number")
    return float(value)


def text_field(row, key, where):
    value = row.get(key)
    if not isinstance(value, str) or not value:
        raise TableError(f"{where}: {key} is missing or not a name")
    return value


def read_table(path, fields, program):
    """Return (header, rows by name, names in file order) in the check's own field names."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{program} table {path} does not exist")
    try:
        data = json.loads(path.read_text(encoding="utf-8"), object_pairs_hook=reject_repeated_keys)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{program} table {path} does not parse: {error}") from None
    except TableError as error:
        raise TableError(f"{program} table {path}: {error}") from None
    if not isinstance(data, dict):
        raise TableError(f"{program} table {path} is not a JSON object")

    # Header
    for key in ("cell", "duty", "time_s", "transistors"):
        if key not in data:
            raise TableError(f"{program} table {path} has no {key}")
    header = {
        "cell": text_field(data, "cell", f"{program} table {path}"),
        "duty": finite_number(data["duty"], f"{program} table {path}: duty"),
        "time_s": finite_number(data["time_s"], f"{program} table {path}: time_s"),
    }
    transistors = data["transistors"]
    if not isinstance(transistors, list) or not transistors:
        raise TableError(f"{program} table {path}: transistors is not a non-empty list")

    # Transistor rows
    rows, order = {}, []
    for index, entry in enumerate(transistors):
        where = f"{program} table {path} transistor {index}"
        if not isinstance(entry, dict):
            raise TableError(f"{where} is not an object")
        for key in fields.values():
            if key not in entry:
                raise TableError(f"{where} has no {key}")
        name = text_field(entry, fields["name"], where)
        where = f"{program} table {path} transistor {name}"
        if name in rows:
            raise TableError(f"{program} table {path}: transistor {name} appears twice")
        rows[name] = {
            "type": text_field(entry, fields["type"], where),
            "gate": text_field(entry, fields["gate"], where),
            "duty": finite_number(entry[fields["duty"]], f"{where}: {fields['duty']}"),
            "mu_b": finite_number(entry[fields["mu_b"]], f"{where}: {fields['mu_b']}"),
            "sigma_b": finite_number(entry[fields["sigma_b"]], f"{where}: {fields['sigma_b']}"),
        }
        order.append(name)
    return header, rows, order


def read_arcs(kit_path):
    """Return {cell: (inputs, outputs)} from the kit's [[cell]] entries."""
    kit_path = Path(kit_path)
    if not kit_path.is_file():
        raise TableError(f"kit file {kit_path} does not exist")
    try:
        with kit_path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"kit file {kit_path} cannot be read: {error}") from None
    cells = {}
    for entry in data.get("cell", []):
        name, inputs, outputs = entry.get("name"), entry.get("inputs"), entry.get("outputs")
        if not isinstance(name, str) or not isinstance(inputs, list) or not isinstance(outputs, list):
            raise TableError(f"kit file {kit_path}: a [[cell]] lacks name, inputs or outputs")
        cells[name] = (inputs, outputs)
    return cells


# Comparison

def relative_error(jiwear, reference):
    if reference == 0.0:
        return 0.0 if jiwear == 0.0 else math.inf
    return abs(jiwear - reference) / abs(reference)


class Comparison:
    def __init__(self):
        self.passed = 0
        self.failed = 0
        self.problems = 0
        self.worst = {}

    def verdict(self, good, where, bound, values):
        # Keep the place, figure and bound ahead of the values, because signoff's planted faults match that prefix
        if good:
            self.passed += 1
        else:
            self.failed += 1
        print(f"{'PASS' if good else 'FAIL'} {where} {bound}: {values}", flush=True)

    def problem(self, context, message):
        # Print ERROR, not FAIL, so that a crash cannot match a planted fault's value verdict
        self.problems += 1
        print(f"ERROR {context}: {message}", flush=True)

    def track(self, quantity, error, place):
        if quantity not in self.worst or error > self.worst[quantity][0]:
            self.worst[quantity] = (error, place)

    def compare(self, jiwear_path, reference_path, arcs=None, expected=None):
        jiwear_header, jiwear_rows, jiwear_order = read_table(jiwear_path, JIWEAR_FIELDS, "jiwear")
        reference_header, reference_rows, reference_order = read_table(reference_path, REFERENCE_FIELDS, "reference")

        # Both tables must describe the same run
        if jiwear_header["cell"] != reference_header["cell"]:
            raise TableError(f"jiwear's table is for cell {jiwear_header['cell']} and the reference's "
                             f"for {reference_header['cell']}")
        for key in ("duty", "time_s"):
            if jiwear_header[key] != reference_header[key]:
                raise TableError(f"jiwear's table has {key} {jiwear_header[key]:g} and the reference's "
                                 f"{reference_header[key]:g}")
        if expected is not None:
            for key, value in expected.items():
                if jiwear_header[key] != value:
                    raise TableError(f"the tables have {key} {jiwear_header[key]} where {value} was asked for")

        only_reference = [name for name in reference_order if name not in jiwear_rows]
        only_jiwear = [name for name in jiwear_order if name not in reference_rows]
        if only_reference:
            raise TableError(f"transistor {', '.join(only_reference)} of the reference is missing "
                             f"from jiwear's table {jiwear_path}")
        if only_jiwear:
            raise TableError(f"transistor {', '.join(only_jiwear)} of jiwear is missing "
                             f"from the reference's table {reference_path}")

        cell = jiwear_header["cell"]
        run = f"duty {jiwear_header['duty']:g} time {jiwear_header['time_s']:g}"
        inputs, outputs = (arcs or {}).get(cell, ([], []))
        for name in reference_order:
            ours, theirs = jiwear_rows[name], reference_rows[name]
            gate = theirs["gate"]
            if gate in inputs:
                place = f"cell {cell} arc {','.join(f'{gate}->{output}' for output in outputs)} transistor {name}"
            else:
                place = f"cell {cell} transistor {name} gate {gate}"

            for key in ("type", "gate"):
                if ours[key] != theirs[key]:
                    self.verdict(False, f"{place} {run} {key}", "(must match)",
                                 f"jiwear {ours[key]} reference {theirs[key]}")

            error = abs(ours["duty"] - theirs["duty"])
            self.track("device_duty", error, f"{place} {run}")
            self.verdict(error <= DUTY_BOUND, f"{place} {run} device_duty", f"(bound {DUTY_BOUND:g})",
                         f"jiwear {ours['duty']:.12g} reference {theirs['duty']:.12g} error {error:.3g}")

            for key in ("mu_b", "sigma_b"):
                error = relative_error(ours[key], theirs[key])
                self.track(key, error, f"{place} {run}")
                self.verdict(error <= RELATIVE_BOUND, f"{place} {run} {key}",
                             f"(bound {100.0 * RELATIVE_BOUND:g}%)",
                             f"jiwear {ours[key]:.9g} mV reference {theirs[key]:.9g} mV error {100.0 * error:.3g}%")

    def summary(self):
        print(f"summary: {self.passed + self.failed} values, {self.passed} PASS, {self.failed} FAIL, "
              f"{self.problems} tables that could not be compared", flush=True)
        for quantity, (error, place) in sorted(self.worst.items()):
            shown = f"{error:.3g}" if quantity == "device_duty" else f"{100.0 * error:.3g}%"
            print(f"summary: largest {quantity} error {shown} at {place}", flush=True)
        good = self.failed == 0 and self.problems == 0 and self.passed > 0
        print(f"shift table {'PASS' if good else 'FAIL'}", flush=True)
        return 0 if good else 1


# Runs

def run_program(command, what):
    progress(f"running {' '.join(command)}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise TableError(f"{what} cannot be started: {error}") from None
    if result.returncode != 0:
        detail = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise TableError(f"{what} exited with {result.returncode}: {detail[-1] if detail else 'no message'}")


def run_cell(comparison, arguments, arcs, cell, duty, time_s):
    work = Path(arguments.work)
    stem = f"{cell}_df{duty:g}_t{time_s:g}"
    jiwear_json = work / f"{stem}_jiwear.json"
    reference_json = work / f"{stem}_reference.json"

    # Remove old tables so that a run which writes nothing cannot pass on a stale file
    for path in (jiwear_json, reference_json):
        path.unlink(missing_ok=True)

    stress = ["--kit", str(arguments.kit), "--cell", cell, "--duty", repr(duty), "--time", repr(time_s)]
    if arguments.netlist:
        stress += ["--netlist", str(arguments.netlist)]
    run_program([str(arguments.jiwear), "shifts", *stress, "--json", str(jiwear_json)], "jiwear shifts")
    run_program([sys.executable, str(REFERENCE_SCRIPT), "table", *stress, "--json", str(reference_json)],
                "reference_shifts.py table")
    comparison.compare(jiwear_json, reference_json, arcs, {"cell": cell, "duty": duty, "time_s": time_s})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare jiwear's per-transistor BTI shifts with the "
                                                 "Python reference.")
    parser.add_argument("--cell", action="append", help="cell name, repeatable")
    parser.add_argument("--kit", default="kits/sky130hd.toml", help="kit TOML file")
    parser.add_argument("--jiwear", default="build/cmake/jiwear", help="jiwear binary")
    parser.add_argument("--duties", type=float, nargs="+", default=[0.0, 0.5, 1.0], help="input duty factors")
    parser.add_argument("--times", type=float, nargs="+", default=[1e5, 1e8], help="stress times in s")
    parser.add_argument("--work", default="build/shift_table", help="folder for the JSON tables")
    parser.add_argument("--netlist", help="netlist of the one --cell (the kit's extracted netlist if absent)")
    parser.add_argument("--compare", nargs=2, metavar=("JIWEAR_JSON", "REFERENCE_JSON"),
                        help="compare two existing tables instead of running both programs")
    arguments = parser.parse_args(argv)

    comparison = Comparison()
    try:
        arcs = read_arcs(arguments.kit)
    except TableError as error:
        comparison.problem("kit", str(error))
        return comparison.summary()

    if arguments.compare:
        try:
            comparison.compare(*arguments.compare, arcs)
        except TableError as error:
            comparison.problem("tables", str(error))
        return comparison.summary()

    if not arguments.cell:
        parser.error("give --cell at least once, or --compare")
    if arguments.netlist and len(arguments.cell) != 1:
        parser.error("--netlist needs exactly one --cell")
    jiwear = Path(arguments.jiwear)
    if not jiwear.is_file():
        comparison.problem("jiwear", f"binary {jiwear} does not exist (build it or pass --jiwear)")
        return comparison.summary()
    Path(arguments.work).mkdir(parents=True, exist_ok=True)

    for cell in arguments.cell:
        for duty in arguments.duties:
            for time_s in arguments.times:
                progress(f"cell {cell} duty {duty:g} time {time_s:g} s")
                try:
                    run_cell(comparison, arguments, arcs, cell, duty, time_s)
                except TableError as error:
                    comparison.problem(f"cell {cell} duty {duty:g} time {time_s:g}", str(error))
    return comparison.summary()


if __name__ == "__main__":
    sys.exit(main())
