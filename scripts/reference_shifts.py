#!/usr/bin/env python3
# Reference BTI shifts and aged netlists

import argparse
import itertools
import json
import math
import os
import re
import shutil
import sys
import tomllib
import warnings
from dataclasses import dataclass, field
from pathlib import Path

from scipy import integrate

# AT-B model, "Timing Analysis Considering Process Corner Model and BTI Variability", section 2.1
TRAP_DENSITY_PER_NM2 = 4e-3
STEP_COEFFICIENT_MV_NM2 = 9e3
LOG_TAU_LOW = -9.0
LOG_TAU_HIGH = 9.0

# Time constants as multiples of tau_el. The two high-gate ratios are least-squares fits
# to the means of Table 4 of that paper (scripts/fit_time_constants.py, rms 0.31 mV).
CAPTURE_LOW_RATIO = 1e4
EMISSION_HIGH_RATIO = 2.228
CAPTURE_HIGH_RATIO = 0.09155

# Quadrature over log10(tau_el)
QUAD_SUBDIVISIONS = 500
QUAD_RELATIVE_TOLERANCE = 1e-8

NM_PER_LENGTH_UNIT = {"micrometre": 1e3, "metre": 1e9}

# Refuse gate dimensions outside this range, which is what a wrong length_unit produces
GATE_DIMENSION_RANGE_NM = (10.0, 1e5)

SPICE_SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")

MODEL_NOTE = [
    "D, s and the time constants come from a high-k 45 nm study and are not calibrated for this kit",
    "The model has no temperature term",
]


class ShiftError(Exception):
    pass


def progress(message):
    print(f"reference_shifts: {message}", flush=True)


# Capture probability

def check_stress(duty, time_s):
    if isinstance(duty, bool) or not isinstance(duty, (int, float)) or not math.isfinite(duty):
        raise ShiftError(f"duty {duty!r} is not a number")
    if not 0.0 <= duty <= 1.0:
        raise ShiftError(f"duty {duty} lies outside 0 to 1")
    if isinstance(time_s, bool) or not isinstance(time_s, (int, float)) or not math.isfinite(time_s):
        raise ShiftError(f"stress time {time_s!r} is not a number")
    if time_s < 0.0:
        raise ShiftError(f"stress time {time_s} s is negative")


def rate_factors(duty):
    """Return (capture, emission) with 1/tau_c* = capture/tau_el and 1/tau_e* = emission/tau_el."""
    capture = duty / CAPTURE_HIGH_RATIO + (1.0 - duty) / CAPTURE_LOW_RATIO
    emission = duty / EMISSION_HIGH_RATIO + (1.0 - duty)
    return capture, emission


def capture_probability(tau_el_s, duty, time_s):
    capture, emission = rate_factors(duty)
    # te/(tc+te) written with rates, since every time constant scales with tau_el
    saturation = capture / (capture + emission)
    return saturation * -math.expm1(-(capture + emission) * time_s / tau_el_s)


def mean_capture_probability(duty, time_s, subdivisions=QUAD_SUBDIVISIONS):
    check_stress(duty, time_s)

    # Return zero at 0 s (the fresh corner) before the break points take log10 of the time
    if time_s == 0.0:
        return 0.0
    capture, emission = rate_factors(duty)

    # Break at log10(t) and at the knee where the combined rate times t is one
    breaks = sorted({math.log10(time_s), math.log10(time_s * (capture + emission))})
    breaks = [x for x in breaks if LOG_TAU_LOW < x < LOG_TAU_HIGH]

    def integrand(log_tau):
        return capture_probability(10.0 ** log_tau, duty, time_s)

    with warnings.catch_warnings():
        warnings.simplefilter("error", integrate.IntegrationWarning)
        try:
            area, error = integrate.quad(integrand, LOG_TAU_LOW, LOG_TAU_HIGH, points=breaks or None,
                                         limit=subdivisions, epsabs=0.0, epsrel=1e-11)
        except (integrate.IntegrationWarning, ValueError) as problem:
            reason = str(problem).splitlines()[0]
            raise ShiftError(f"quadrature of PC at duty {duty}, {time_s} s failed: {reason}") from None

    if not math.isfinite(area) or area <= 0.0 or error > QUAD_RELATIVE_TOLERANCE * area:
        raise ShiftError(f"quadrature of PC at duty {duty}, {time_s} s has error estimate {error:.3e} "
                         f"on {area:.6e}, above the relative bound {QUAD_RELATIVE_TOLERANCE:g}")
    return area / (LOG_TAU_HIGH - LOG_TAU_LOW)


def shift_moments(length_nm, width_nm, pbar, multiplier=1):
    """Return (mu_b, sigma_b) in mV for a device of m fingers of L x W nm each."""
    # Use the area of all fingers. The width-weighted mean shift of m fingers in parallel has the sigma of one
    # device of the total area and the same mean.
    area_nm2 = length_nm * width_nm * multiplier
    trap_count = area_nm2 * TRAP_DENSITY_PER_NM2
    step_mv = STEP_COEFFICIENT_MV_NM2 / area_nm2
    return trap_count * step_mv * pbar, step_mv * math.sqrt(2.0 * trap_count * pbar)


# Configuration files

def expand_path(text, what):
    def substitute(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise ShiftError(f"{what} {text!r} names ${name}, which is not set")
        return os.environ[name]

    return Path(re.sub(r"\$\{(\w+)\}|\$(\w+)", substitute, text))


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{what} {path} does not exist")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ShiftError(f"{what} {path} cannot be read: {error}") from None


def string_list(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise ShiftError(f"{where}: {key} must be a non-empty list of names")
    return value


@dataclass
class Kit:
    path: Path
    name: str
    nm_per_unit: float
    flavours: dict
    power: list
    ground: list
    extracted: str
    limits: Path
    cells: dict


def load_kit(path):
    data = read_toml(path, "kit file")
    where = f"kit file {path}"

    for key in ("name", "length_unit", "extracted", "limits"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise ShiftError(f"{where}: {key} is missing or not a string")
    if data["length_unit"] not in NM_PER_LENGTH_UNIT:
        raise ShiftError(f"{where}: length_unit {data['length_unit']!r} is neither "
                         f"{' nor '.join(NM_PER_LENGTH_UNIT)}")
    if "{cell}" not in data["extracted"]:
        raise ShiftError(f"{where}: extracted {data['extracted']!r} has no {{cell}}")

    flavours = {}
    for entry in data.get("flavour", []):
        model, kind = entry.get("model"), entry.get("type")
        if not isinstance(model, str) or kind not in ("nmos", "pmos"):
            raise ShiftError(f"{where}: flavour {entry} needs a model and a type of nmos or pmos")
        flavours[model.lower()] = kind
    if not flavours:
        raise ShiftError(f"{where}: no [[flavour]] entries")

    cells = {}
    for entry in data.get("cell", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ShiftError(f"{where}: a [[cell]] has no name")
        cells[name] = (string_list(entry, "inputs", f"{where} cell {name}"),
                       string_list(entry, "outputs", f"{where} cell {name}"))
    if not cells:
        raise ShiftError(f"{where}: no [[cell]] entries")

    return Kit(Path(path), data["name"], NM_PER_LENGTH_UNIT[data["length_unit"]], flavours,
               string_list(data, "power", where), string_list(data, "ground", where),
               data["extracted"], expand_path(data["limits"], f"{where}: limits"), cells)


def load_corners(path):
    data = read_toml(path, "limits file")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ShiftError(f"limits file {path}: no [[corner]] entries")

    result = []
    for entry in corners:
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[\w.-]+", name):
            raise ShiftError(f"limits file {path}: corner name {name!r} is missing or not a plain name")
        if any(name == other for other, _, _ in result):
            raise ShiftError(f"limits file {path}: corner {name} appears twice")
        if "params" not in entry:
            result.append((name, None, None))
            continue

        params = entry["params"]
        where = f"limits file {path}: corner {name}"
        if not isinstance(params, dict):
            raise ShiftError(f"{where}: params is not a table")
        for key in ("bti_duty", "bti_stress_s"):
            if key not in params:
                raise ShiftError(f"{where}: params has no {key}")
            value = params[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ShiftError(f"{where}: {key} = {value!r} is not a number")
        duty, time_s = float(params["bti_duty"]), float(params["bti_stress_s"])
        try:
            check_stress(duty, time_s)
        except ShiftError as error:
            raise ShiftError(f"{where}: {error}") from None
        result.append((name, duty, time_s))
    return result


# Netlist reading

@dataclass
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    model: str
    length_nm: float
    width_nm: float
    multiplier: int
    line: int


@dataclass
class Cell:
    name: str
    path: Path
    lines: list
    ports: list
    subckt_line: int
    ends_line: int
    transistors: list = field(default_factory=list)
    links: list = field(default_factory=list)


def parse_number(text, where):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ShiftError(f"{where}: {text!r} is not a number")
    suffix = match.group(2).lower()
    if suffix and suffix not in SPICE_SUFFIXES:
        raise ShiftError(f"{where}: {text!r} has an unknown scale suffix")
    return float(match.group(1)) * SPICE_SUFFIXES.get(suffix, 1.0)


def statements(lines, first, last, where):
    """Yield (line index, joined text) for the statements between two line indices."""
    current = None
    for index in range(first, last):
        text = lines[index].strip()
        if text.startswith("+"):
            if current is None:
                raise ShiftError(f"{where} line {index + 1}: continuation with nothing before it")
            current[1] += " " + text[1:]
            continue
        if current is not None:
            yield tuple(current)
            current = None
        if text and not text.startswith("*"):
            current = [index, text]
    if current is not None:
        yield tuple(current)


def parse_transistor(index, text, kit, where):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    first_parameter = next((number for number, token in enumerate(tokens) if "=" in token), len(tokens))
    nodes = tokens[:first_parameter]
    params = {}
    for token in tokens[first_parameter:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise ShiftError(f"{where} line {index + 1}: cannot read {token!r} after the model: {text}")
        params[key.lower()] = value

    model = nodes[-1].lower() if len(nodes) > 1 else ""
    if model not in kit.flavours:
        raise ShiftError(f"{where} line {index + 1}: model {nodes[-1] if nodes else ''!r} "
                         f"is not a flavour of kit {kit.name}: {text}")
    if len(nodes) != 6:
        raise ShiftError(f"{where} line {index + 1}: expected drain, gate, source, bulk and model: {text}")

    dimensions = {}
    for key in ("l", "w"):
        if key not in params:
            raise ShiftError(f"{where} line {index + 1}: {nodes[0]} has no {key}=")
        value_nm = parse_number(params[key], f"{where} line {index + 1} {key}") * kit.nm_per_unit
        low, high = GATE_DIMENSION_RANGE_NM
        if not low <= value_nm <= high:
            raise ShiftError(f"{where} line {index + 1}: {nodes[0]} {key.upper()} = {value_nm:g} nm "
                             f"lies outside {low:g} to {high:g} nm")
        dimensions[key] = value_nm

    # Refuse a multiplier that is not a whole number of fingers, as the C++ reader does
    multiplier = 1
    if "m" in params:
        value = parse_number(params["m"], f"{where} line {index + 1} m")
        if not 1.0 <= value < 2.0 ** 31 or value != math.floor(value):
            raise ShiftError(f"{where} line {index + 1}: {nodes[0]} has multiplier m={params['m']}, "
                             f"which is not a positive whole number")
        multiplier = int(value)

    return Transistor(nodes[0], kit.flavours[model], nodes[1], nodes[2], nodes[3], nodes[5],
                      dimensions["l"], dimensions["w"], multiplier, index)


def read_cell(path, cell_name, kit):
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"netlist {path} does not exist")
    with path.open("r", newline="") as handle:
        lines = handle.read().splitlines(keepends=True)
    where = str(path)

    # Find the cell's subcircuit
    subckt_line = ends_line = None
    ports = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if subckt_line is None:
            if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell_name:
                subckt_line, ports = index, tokens[2:]
        elif tokens and tokens[0].lower() == ".ends":
            ends_line = index
            break
    if subckt_line is None:
        raise ShiftError(f"{where}: no .subckt {cell_name}")
    if ends_line is None:
        raise ShiftError(f"{where}: .subckt {cell_name} has no .ends")
    if lines[subckt_line + 1].lstrip().startswith("+"):
        raise ShiftError(f"{where}: the port list of {cell_name} continues on another line")

    cell = Cell(cell_name, path, lines, ports, subckt_line, ends_line)
    for index, text in statements(lines, subckt_line + 1, ends_line, where):
        letter = text[0].lower()
        if letter in "xm":
            cell.transistors.append(parse_transistor(index, text, kit, where))
        elif letter == "r":
            # A resistor of an RC extraction joins its two nets
            tokens = text.split()
            if len(tokens) < 4:
                raise ShiftError(f"{where} line {index + 1}: cannot read resistor: {text}")
            cell.links.append((tokens[1], tokens[2]))
        elif letter != "c":
            raise ShiftError(f"{where} line {index + 1}: unsupported statement inside {cell_name}: {text}")

    if not cell.transistors:
        raise ShiftError(f"{where}: {cell_name} has no transistors")
    names = [device.name.lower() for device in cell.transistors]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ShiftError(f"{where}: transistor names repeat: {', '.join(repeated)}")
    return cell


# Stress mapping

def check_ports(cell, kit, inputs, outputs):
    known = set(inputs) | set(outputs) | set(kit.power) | set(kit.ground)
    strange = [port for port in cell.ports if port not in known]
    if strange:
        raise ShiftError(f"{cell.path}: ports {', '.join(strange)} of {cell.name} are neither "
                         f"inputs, outputs, power nor ground of the kit")
    missing = [pin for pin in inputs + outputs if pin not in cell.ports]
    if missing:
        raise ShiftError(f"{cell.path}: {cell.name} has no port {', '.join(missing)}")
    if not any(net in cell.ports for net in kit.power) or not any(net in cell.ports for net in kit.ground):
        raise ShiftError(f"{cell.path}: {cell.name} needs a power and a ground port")
    clash = set(inputs) & (set(kit.power) | set(kit.ground))
    if clash:
        raise ShiftError(f"{cell.path}: inputs {', '.join(sorted(clash))} are also supply nets")


def describe_vector(inputs, vector):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, vector))


def evaluate(cell, kit, inputs, vector):
    """Return {net: 0, 1, None for floating, 'fight'} for one input vector."""
    sources = {net: 1 for net in kit.power}
    sources.update({net: 0 for net in kit.ground})
    sources.update(dict(zip(inputs, vector)))

    nets = set(sources)
    for device in cell.transistors:
        nets.update((device.drain, device.gate, device.source))
    for first, second in cell.links:
        nets.update((first, second))

    levels = dict(sources)
    for _ in range(len(nets) + 2):
        # Join nets through resistors and through devices that are surely on
        parent = {net: net for net in nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        joins = list(cell.links)
        for device in cell.transistors:
            on_level = 1 if device.kind == "nmos" else 0
            if levels.get(device.gate) == on_level:
                joins.append((device.drain, device.source))
        for first, second in joins:
            parent[root(first)] = root(second)

        # Give every group the level of its sources
        driven = {}
        for net, level in sources.items():
            driven.setdefault(root(net), set()).add(level)
        updated = {}
        for net in nets:
            found = driven.get(root(net), set())
            updated[net] = "fight" if len(found) > 1 else next(iter(found), None)

        if updated == levels:
            return levels
        levels = updated
    raise ShiftError(f"{cell.name} does not settle for {describe_vector(inputs, vector)}")


def gate_high_probabilities(cell, kit, inputs, duty):
    gates = sorted({device.gate for device in cell.transistors})
    probability = {gate: 0.0 for gate in gates}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = evaluate(cell, kit, inputs, vector)
        fights = sorted(net for net, level in levels.items() if level == "fight")
        if fights:
            raise ShiftError(f"{cell.name}: nets {', '.join(fights)} are driven both high and low "
                             f"for {describe_vector(inputs, vector)}")
        for gate in gates:
            if levels[gate] is None:
                raise ShiftError(f"{cell.name}: gate net {gate} floats for {describe_vector(inputs, vector)}")

        weight = 1.0
        for bit in vector:
            weight *= duty if bit else 1.0 - duty
        for gate in gates:
            if levels[gate] == 1:
                probability[gate] += weight
    return probability


def device_table(cell, kit, inputs, duty, time_s):
    check_stress(duty, time_s)
    probability = gate_high_probabilities(cell, kit, inputs, duty)

    pbar_by_duty = {}
    rows = []
    for device in cell.transistors:
        high = probability[device.gate]
        device_duty = high if device.kind == "nmos" else 1.0 - high
        # Clip the rounding of the vector sums, which can land a hair outside 0 to 1
        if -1e-12 < device_duty < 0.0 or 1.0 < device_duty < 1.0 + 1e-12:
            device_duty = min(1.0, max(0.0, device_duty))
        if device_duty not in pbar_by_duty:
            pbar_by_duty[device_duty] = mean_capture_probability(device_duty, time_s)
        pbar = pbar_by_duty[device_duty]
        mean_mv, sigma_mv = shift_moments(device.length_nm, device.width_nm, pbar, device.multiplier)
        rows.append({
            "name": device.name,
            "type": device.kind,
            "gate": device.gate,
            "l_nm": device.length_nm,
            "w_nm": device.width_nm,
            "multiplier": device.multiplier,
            "gate_high_probability": high,
            "device_duty": device_duty,
            "pbar": pbar,
            "mu_b_mv": mean_mv,
            "sigma_b_mv": sigma_mv,
        })
    return rows


# Aged netlist

def line_ending(line):
    stripped = line.rstrip("\r\n")
    return line[len(stripped):] or "\n"


def aged_text(cell, rows, corner, duty, time_s):
    lines = list(cell.lines)
    taken = {token.lower() for line in lines[cell.subckt_line:cell.ends_line] for token in line.split()}
    ending = line_ending(lines[cell.subckt_line])

    # Move every gate onto its own series node
    sources = []
    for device, row in zip(cell.transistors, rows):
        node = f"sh_{device.name}"
        if node.lower() in taken:
            raise ShiftError(f"{cell.path}: net {node} exists already")
        original = lines[device.line]
        match = re.match(r"(\s*\S+\s+\S+\s+)(\S+)(.*)", original, re.S)
        if not match or match.group(2) != device.gate:
            raise ShiftError(f"{cell.path} line {device.line + 1}: the gate of {device.name} "
                             f"is not on the statement's first line")
        lines[device.line] = match.group(1) + node + match.group(3)

        shift_v = row["mu_b_mv"] * 1e-3
        if device.kind == "nmos":
            sources.append(f"VSH_{device.name} {device.gate} {node} DC {shift_v:.9e}{ending}")
        else:
            sources.append(f"VSH_{device.name} {node} {device.gate} DC {shift_v:.9e}{ending}")

    header = [
        f"* Written by scripts/reference_shifts.py for corner {corner}, "
        f"BTI duty {duty:g} and stress time {time_s:g} s",
        "* Each VSH_ source holds the mean AT-B threshold shift of its transistor in volts",
    ] + [f"* {note}" for note in MODEL_NOTE]
    header = [text + ending for text in header]

    return "".join(lines[:cell.subckt_line] + header + lines[cell.subckt_line:cell.ends_line]
                   + sources + lines[cell.ends_line:])


# Commands

def extracted_path(kit, cell_name):
    return expand_path(kit.extracted.replace("{cell}", cell_name), f"kit {kit.name} extracted")


def kit_cell(kit, cell_name):
    if cell_name not in kit.cells:
        raise ShiftError(f"cell {cell_name} is not a [[cell]] of kit {kit.name}")
    return kit.cells[cell_name]


def load_cell(kit, cell_name, netlist):
    inputs, outputs = kit_cell(kit, cell_name)
    cell = read_cell(netlist, cell_name, kit)
    check_ports(cell, kit, inputs, outputs)
    return cell, inputs


def run_netlists(arguments):
    progress(f"reading kit {arguments.kit}")
    kit = load_kit(arguments.kit)
    progress(f"reading limits {kit.limits}")
    corners = load_corners(kit.limits)
    cell_names = arguments.cell or list(kit.cells)
    for cell_name in cell_names:
        kit_cell(kit, cell_name)

    for corner, duty, time_s in corners:
        folder = Path(arguments.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for cell_name in cell_names:
            source = extracted_path(kit, cell_name)
            target = folder / f"{cell_name}.sp"
            cell, inputs = load_cell(kit, cell_name, source)
            if duty is None:
                shutil.copyfile(source, target)
                progress(f"{corner} {cell_name}: fresh, copied {source} to {target}")
                continue

            rows = device_table(cell, kit, inputs, duty, time_s)
            text = aged_text(cell, rows, corner, duty, time_s)
            with target.open("w", newline="") as handle:
                handle.write(text)
            largest = max(row["mu_b_mv"] for row in rows)
            progress(f"{corner} {cell_name}: duty {duty:g}, {time_s:g} s, {len(rows)} sources, "
                     f"largest shift {largest:.4f} mV, wrote {target}")
    progress("done")


def run_table(arguments):
    progress(f"reading kit {arguments.kit}")
    kit = load_kit(arguments.kit)
    check_stress(arguments.duty, arguments.time)
    netlist = Path(arguments.netlist) if arguments.netlist else extracted_path(kit, arguments.cell)
    progress(f"reading {arguments.cell} from {netlist}")
    cell, inputs = load_cell(kit, arguments.cell, netlist)
    progress(f"{len(cell.transistors)} transistors, {2 ** len(inputs)} input vectors, "
             f"duty {arguments.duty:g}, {arguments.time:g} s")
    rows = device_table(cell, kit, inputs, arguments.duty, arguments.time)

    columns = ("name", "type", "gate", "L nm", "W nm", "m", "P(gate high)", "duty", "pbar",
               "mu_b mV", "sigma_b mV")
    print("  ".join(f"{title:>12}" for title in columns))
    for row in rows:
        values = (row["name"], row["type"], row["gate"], f"{row['l_nm']:.4g}", f"{row['w_nm']:.6g}",
                  f"{row['multiplier']:g}", f"{row['gate_high_probability']:.6f}",
                  f"{row['device_duty']:.6f}", f"{row['pbar']:.6e}", f"{row['mu_b_mv']:.6f}",
                  f"{row['sigma_b_mv']:.6f}")
        print("  ".join(f"{value:>12}" for value in values))

    if arguments.json:
        report = {
            "kit": kit.name,
            "cell": arguments.cell,
            "netlist": str(netlist),
            "duty": arguments.duty,
            "time_s": arguments.time,
            "constants": {
                "trap_density_per_nm2": TRAP_DENSITY_PER_NM2,
                "step_coefficient_mv_nm2": STEP_COEFFICIENT_MV_NM2,
                "log10_tau_el_s": [LOG_TAU_LOW, LOG_TAU_HIGH],
                "tau_cl_over_tau_el": CAPTURE_LOW_RATIO,
                "tau_eh_over_tau_el": EMISSION_HIGH_RATIO,
                "tau_ch_over_tau_el": CAPTURE_HIGH_RATIO,
            },
            "notes": MODEL_NOTE,
            "transistors": rows,
        }
        Path(arguments.json).parent.mkdir(parents=True, exist_ok=True)
        with open(arguments.json, "w") as handle:
            json.dump(report, handle, indent=2)
            handle.write("\n")
        progress(f"wrote {arguments.json}")
    progress("done")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference per-transistor BTI shifts and aged cell netlists.")
    commands = parser.add_subparsers(dest="command", required=True)

    netlists = commands.add_parser("netlists", help="write every corner's netlist of each cell")
    netlists.add_argument("--kit", required=True, help="kit TOML file")
    netlists.add_argument("--cell", action="append", help="cell name, repeatable (all kit cells if absent)")
    netlists.add_argument("--out", default="build/netlists", help="output folder")

    table = commands.add_parser("table", help="print the per-transistor shifts of one cell")
    table.add_argument("--kit", required=True, help="kit TOML file")
    table.add_argument("--cell", required=True)
    table.add_argument("--duty", type=float, required=True, help="input duty factor DF")
    table.add_argument("--time", type=float, required=True, help="stress time in s")
    table.add_argument("--netlist", help="cell netlist (the kit's extracted netlist if absent)")
    table.add_argument("--json", help="also write the table as JSON")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlists":
            run_netlists(arguments)
        else:
            run_table(arguments)
    except ShiftError as error:
        print(f"reference_shifts: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
