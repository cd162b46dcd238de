#!/usr/bin/env python3
# Non-unate arc check against OpenSTA
import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from check_pocv_chain import CheckError, bilinear

ROOT = Path(__file__).resolve().parents[1]

# OpenSTA prints 6 decimals here and the library holds 6 significant digits, so 0.5% only leaves room for rounding
BOUND_PCT = 0.5
STA_TIMEOUT_S = 300

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}

EDGE_PAIRS = [("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")]
ARROWS = {"rise": "^", "fall": "v"}
EDGES = {"^": "rise", "v": "fall"}

# The table that times each edge pair that a sense gives
SENSE_TABLES = {
    "positive_unate": {("rise", "rise"): "cell_rise", ("fall", "fall"): "cell_fall"},
    "negative_unate": {("rise", "fall"): "cell_fall", ("fall", "rise"): "cell_rise"},
}


def progress(message):
    print(f"check_non_unate: {message}", flush=True)


def pair_name(related, output, pair):
    return f"{related} {ARROWS[pair[0]]} -> {output} {ARROWS[pair[1]]}"


# Liberty reading

TOKEN = re.compile(r'\s+|\\\r?\n|/\*.*?\*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)
PUNCTUATION = set("(){}:;,")


class Group:
    def __init__(self, kind, names, line):
        self.kind, self.names, self.line = kind, names, line
        self.simple, self.complex, self.groups = [], [], []

    def label(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def attribute(self, name):
        """The value of a simple attribute, None when absent; a repeated one is refused."""
        values = [value for key, value in self.simple if key == name]
        if len(values) > 1:
            raise CheckError(f"{self.label()} at line {self.line} sets {name} {len(values)} times")
        return values[0] if values else None

    def arguments(self, name):
        """The arguments of every complex attribute of that name."""
        return [arguments for key, arguments in self.complex if key == name]

    def subgroups(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]


def tokens(text):
    found, at, line = [], 0, 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise CheckError(f"line {line}: unreadable text {text[at:at + 30]!r}")
        token = match.group(0)
        if token.startswith("/*") and not token.endswith("*/"):
            raise CheckError(f"line {line}: a comment that is never closed")
        if not (token.isspace() or token.startswith("/*") or token.startswith("\\")):
            found.append((token, line))
        line += token.count("\n")
        at = match.end()
    return found


def is_word(token):
    return token not in PUNCTUATION and not token.startswith('"')


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text):
    """The file as a tree of groups with their simple and complex attributes."""
    items = tokens(text)
    top = Group("file", [], 0)
    stack = [top]
    at = 0

    def token_at(index):
        if index >= len(items):
            group = stack[-1]
            where = f" inside {group.label()} opened at line {group.line}" if len(stack) > 1 else ""
            raise CheckError(f"the file ends{where}, so it is truncated")
        return items[index]

    while at < len(items):
        word, line = items[at]

        # Close a group
        if word == "}":
            if len(stack) == 1:
                raise CheckError(f"line {line}: a closing brace without its group")
            stack.pop()
            at += 1
            if at < len(items) and items[at][0] == ";":
                at += 1
            continue
        if not is_word(word):
            raise CheckError(f"line {line}: {word!r} where a statement should start")
        following, _ = token_at(at + 1)

        # Simple attribute
        if following == ":":
            end = at + 2
            while token_at(end)[0] != ";":
                if token_at(end)[0] in PUNCTUATION:
                    raise CheckError(f"line {token_at(end)[1]}: {token_at(end)[0]!r} inside the value of {word}")
                end += 1
            if end == at + 2:
                raise CheckError(f"line {line}: {word} has no value")
            stack[-1].simple.append((word, " ".join(unquote(token) for token, _ in items[at + 2:end])))
            at = end + 1
            continue

        # Group or complex attribute
        if following == "(":
            arguments, current, end = [], [], at + 2
            while token_at(end)[0] != ")":
                token = token_at(end)[0]
                if token == ",":
                    arguments.append(" ".join(current))
                    current = []
                elif token in PUNCTUATION:
                    raise CheckError(f"line {token_at(end)[1]}: {token!r} inside the parentheses of {word}")
                else:
                    current.append(unquote(token))
                end += 1
            if current or arguments:
                arguments.append(" ".join(current))
            closing, _ = token_at(end + 1)
            if closing == "{":
                group = Group(word, arguments, line)
                stack[-1].groups.append(group)
                stack.append(group)
            elif closing == ";":
                stack[-1].complex.append((word, arguments))
            else:
                raise CheckError(f"line {line}: {word} (...) is followed by {closing!r}, not '{{' or ';'")
            at = end + 2
            continue
        raise CheckError(f"line {line}: {word} is followed by {following!r}, not ':' or '('")

    if len(stack) > 1:
        token_at(len(items))
    libraries = top.subgroups("library")
    if len(libraries) != 1 or len(top.groups) != 1 or top.simple or top.complex:
        raise CheckError(f"the file holds {len(libraries)} library groups and {len(top.groups)} groups in all, "
                         "not one library")
    return libraries[0]


def library_units(library):
    """Seconds per library time unit and farads per library capacitance unit."""
    time = library.attribute("time_unit")
    if time not in TIME_UNITS:
        raise CheckError(f"time_unit {time!r} is not one of {', '.join(TIME_UNITS)}")
    caps = library.arguments("capacitive_load_unit")
    if len(caps) != 1 or len(caps[0]) != 2 or caps[0][1].lower() not in CAP_UNITS:
        raise CheckError(f"capacitive_load_unit {caps} is not a number and ff or pf")
    try:
        scale = float(caps[0][0])
    except ValueError:
        raise CheckError(f"capacitive_load_unit {caps[0]} is not a number and ff or pf") from None
    return TIME_UNITS[time], scale * CAP_UNITS[caps[0][1].lower()]


def numbers(text, where):
    try:
        values = [float(item) for item in re.sub(r"\\\r?\n", " ", text).split(",")]
    except ValueError:
        raise CheckError(f"{where}: {text.strip()[:60]!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise CheckError(f"{where}: not a list of finite numbers")
    return values


def one_index(table, template, name, where):
    found = table.arguments(name) or template.arguments(name)
    if len(found) != 1 or len(found[0]) != 1:
        raise CheckError(f"{where}: no single {name} in the table or its template")
    return numbers(found[0][0], f"{where} {name}")


def table_of(library, group, kind, where):
    """One table of a timing group as (slews, loads, rows), on a template of input slew by output load."""
    found = group.subgroups(kind)
    if len(found) != 1:
        raise CheckError(f"{where} holds {len(found)} {kind} tables")
    table = found[0]
    where = f"{where} {kind}"
    if len(table.names) != 1:
        raise CheckError(f"{where}: no template name")
    templates = library.subgroups("lu_table_template", table.names[0])
    if len(templates) != 1:
        raise CheckError(f"{where}: the library holds {len(templates)} lu_table_template {table.names[0]}")
    template = templates[0]
    variables = template.attribute("variable_1"), template.attribute("variable_2")
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise CheckError(f"{where}: template {table.names[0]} varies {variables[0]} and {variables[1]}, not input "
                         "slew then output load")
    slews = one_index(table, template, "index_1", where)
    loads = one_index(table, template, "index_2", where)
    values = table.arguments("values")
    if len(values) != 1:
        raise CheckError(f"{where}: {len(values)} values attributes")
    rows = [numbers(row, f"{where} values") for row in values[0]]
    if len(slews) < 2 or len(loads) < 2:
        raise CheckError(f"{where}: a table of {len(slews)} by {len(loads)} points cannot be interpolated")
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckError(f"{where}: values do not fit {len(slews)} by {len(loads)} indices")
    if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
        raise CheckError(f"{where}: indices do not rise")
    return slews, loads, rows


def cell_of(library, cell):
    found = library.subgroups("cell", cell)
    if len(found) != 1:
        raise CheckError(f"the library holds {len(found)} cells named {cell}")
    return found[0]


def input_pins(cell_group):
    return [name for pin in cell_group.subgroups("pin") if pin.attribute("direction") == "input" for name in pin.names]


def arc_groups(library, cell_group, related, output):
    """Every timing group from related to output with its sense, when and cell_rise and cell_fall tables."""
    pins = cell_group.subgroups("pin", output)
    if len(pins) != 1 or pins[0].attribute("direction") != "output":
        raise CheckError(f"the cell holds {len(pins)} pins named {output}, not one output")
    found = []
    for timing in pins[0].subgroups("timing"):
        if related not in (timing.attribute("related_pin") or "").split():
            continue
        where = f"the {related} to {output} timing group at line {timing.line}"
        timing_type = timing.attribute("timing_type") or "combinational"
        if timing_type != "combinational":
            raise CheckError(f"{where} has timing_type {timing_type}, not combinational")
        found.append({"line": timing.line, "sense": timing.attribute("timing_sense"),
                      "when": timing.attribute("when"),
                      "tables": {kind: table_of(library, timing, kind, where) for kind in ("cell_rise", "cell_fall")}})
    if not found:
        raise CheckError(f"pin {output} holds no timing group related to {related}")
    return found


def condition_problems(groups, related, output):
    problems = []
    for group in groups:
        if not group["when"]:
            problems.append(f"the {related} to {output} timing group at line {group['line']} has no when")
        if group["sense"] not in SENSE_TABLES:
            problems.append(f"the {related} to {output} timing group at line {group['line']} has timing_sense "
                            f"{group['sense']}, not positive_unate or negative_unate")
    senses = {group["sense"] for group in groups}
    if not set(SENSE_TABLES) <= senses:
        problems.append(f"the {len(groups)} timing groups of {related} to {output} have only the sense "
                        f"{', '.join(sorted(str(sense) for sense in senses))}, not positive_unate and negative_unate")
    return problems


def table_delays(groups, slew, load):
    """The interpolated delay of every group that gives each edge pair, as (delay, when)."""
    delays = {pair: [] for pair in EDGE_PAIRS}
    for group in groups:
        for pair, kind in SENSE_TABLES.get(group["sense"], {}).items():
            delays[pair].append((bilinear(group["tables"][kind], slew, load), group["when"]))
    return delays


# OpenSTA report

def report_delays(text, cell, related, output):
    """The delay of every arc that report_dcalc lists, by edge pair, with the sense of its arc set."""
    delays = {pair: [] for pair in EDGE_PAIRS}
    sections = re.split(r"^Library: .*$", text, flags=re.M)
    if sections[0].strip():
        raise CheckError(f"unread text ahead of report_dcalc's first arc set: {sections[0].strip()[:80]!r}")
    if len(sections) == 1:
        raise CheckError(f"report_dcalc lists no arc from {related} to {output}")
    for section in sections[1:]:
        head = re.match(r"\s*Cell: (\S+)\s*\nArc sense: (\S+)\s*\nArc type: (\S+)\s*\n", section)
        if not head:
            raise CheckError("an arc set of report_dcalc without its cell, sense and type")
        if head.group(1) != cell:
            raise CheckError(f"report_dcalc lists an arc set of cell {head.group(1)}, not {cell}")
        for arc in re.split(r"^\.{10,}\s*$", section[head.end():], flags=re.M):
            if not arc.strip():
                continue
            edges = re.match(rf"\s*{re.escape(related)} ([v^]) -> {re.escape(output)} ([v^])\s*\n", arc)
            if not edges:
                raise CheckError(f"an arc of report_dcalc without its edges: {arc.strip().splitlines()[0]!r}")
            values = re.findall(r"^Delay = (\S+)\s*$", arc, re.M)
            if len(values) != 1:
                raise CheckError(f"the {edges.group(0).strip()} arc of report_dcalc holds {len(values)} Delay lines")
            try:
                value = float(values[0])
            except ValueError:
                raise CheckError(f"the {edges.group(0).strip()} arc of report_dcalc has Delay {values[0]!r}") from None
            delays[(EDGES[edges.group(1)], EDGES[edges.group(2)])].append((value, head.group(2)))
    return delays


def judge(sta_delay, table_delay, percent=BOUND_PCT):
    if not (math.isfinite(sta_delay) and math.isfinite(table_delay)) or table_delay <= 0:
        raise CheckError(f"delay {sta_delay} against {table_delay} cannot be judged")
    error = abs(sta_delay - table_delay)
    return error <= percent / 100.0 * table_delay, error


def compare(tables, reported, related, output, time_ns=1.0):
    """Problems between OpenSTA's delays and the tables', and the matched delays in ns as (delay, when)."""
    problems, matched = [], {}
    for pair in EDGE_PAIRS:
        name = pair_name(related, output, pair)
        for _, sense in reported[pair]:
            if sense in SENSE_TABLES and pair not in SENSE_TABLES[sense]:
                problems.append(f"OpenSTA reports {name} in an arc set of sense {sense}")
        if not reported[pair]:
            problems.append(f"OpenSTA reports no {name} arc")
            continue
        if len(reported[pair]) != len(tables[pair]):
            problems.append(f"OpenSTA reports {len(reported[pair])} {name} arcs where the library's senses give "
                            f"{len(tables[pair])}")
            continue
        matched[pair] = []
        for (sta_delay, _), (table_delay, when) in zip(sorted(reported[pair]), sorted(tables[pair])):
            passed, error = judge(sta_delay, table_delay)
            if not passed:
                problems.append(f"{name} (when {when}): OpenSTA {sta_delay * time_ns:.6g} ns against the table's "
                                f"{table_delay * time_ns:.6g} ns, off by {100 * error / table_delay:.3g}% (bound "
                                f"{BOUND_PCT:g}%)")
            matched[pair].append((sta_delay * time_ns, when))
    return problems, matched


# Run

def cell_verilog(cell, inputs, output):
    ports = inputs + [output]
    connections = ", ".join(f".{pin}({pin})" for pin in ports)
    return (f"module top ({', '.join(ports)});\n  input {', '.join(inputs)};\n  output {output};\n"
            f"  {cell} u ({connections});\nendmodule\n")


def run_sta(sta, liberty, verilog, inputs, related, output, slew, load):
    if shutil.which(sta) is None:
        raise CheckError(f"cannot run OpenSTA: {sta} is not found")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "cell.v").write_text(verilog)
        script = folder / "run.tcl"
        script.write_text(
            f"set liberty {{{Path(liberty).resolve()}}}\nset verilog {{{folder / 'cell.v'}}}\nset top top\n"
            f"set instance u\nset inputs {{{' '.join(inputs)}}}\nset related {related}\nset output {output}\n"
            f"set slew {slew!r}\nset load {load!r}\nsource {{{ROOT / 'sta' / 'non_unate.tcl'}}}\n")
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                    text=True, timeout=STA_TIMEOUT_S)
        except OSError as error:
            raise CheckError(f"cannot run OpenSTA ({sta}): {error.strerror}") from None
        except subprocess.TimeoutExpired:
            raise CheckError(f"OpenSTA took more than {STA_TIMEOUT_S} s") from None
    said = result.stdout + result.stderr
    flagged = [line.strip() for line in said.splitlines() if re.search(r"\b(Error|Warning)\b", line)]
    if result.returncode != 0 or flagged:
        raise CheckError(f"OpenSTA did not run cleanly (exit {result.returncode}): "
                         f"{' | '.join(flagged) or said[-600:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Delays of the conditional timing groups of a non-unate arc, read by OpenSTA from a written "
                    "library, against the library's own tables")
    parser.add_argument("--liberty", required=True, help="written library, read with sta::set_pocv_mode normal")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--related", required=True, help="input pin of the non-unate arc")
    parser.add_argument("--output", required=True)
    parser.add_argument("--slew", type=float, required=True, help="transition on every input, ns")
    parser.add_argument("--load", type=float, required=True, help="load on the output, pF")
    parser.add_argument("--sta", default="sta")
    arguments = parser.parse_args(argv)
    liberty, cell, related, output = arguments.liberty, arguments.cell, arguments.related, arguments.output

    try:
        # Read the pin pair's timing groups
        try:
            text = Path(liberty).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"cannot read the library: {error}") from None
        library = parse_liberty(text)
        time_unit, cap_unit = library_units(library)
        cell_group = cell_of(library, cell)
        inputs = input_pins(cell_group)
        if related not in inputs:
            raise CheckError(f"{related} is not an input of the cell (inputs {', '.join(inputs) or 'none'})")
        groups = arc_groups(library, cell_group, related, output)
        problems = condition_problems(groups, related, output)
        progress(f"{cell} {related} to {output} in {liberty}: {len(groups)} timing groups, slew {arguments.slew} ns "
                 f"on {', '.join(inputs)}, load {arguments.load} pF")

        # Interpolate each group's tables
        slew = arguments.slew * 1e-9 / time_unit
        load = arguments.load * 1e-12 / cap_unit
        time_ns = time_unit / 1e-9
        tables = table_delays(groups, slew, load)
        for group in groups:
            rise, fall = (bilinear(group["tables"][kind], slew, load) * time_ns for kind in ("cell_rise", "cell_fall"))
            progress(f"  group at line {group['line']}, {group['sense']}, when {group['when'] or 'absent'}: cell_rise "
                     f"{rise:.6g} ns, cell_fall {fall:.6g} ns")

        # Compare with OpenSTA's delay calculation
        report = run_sta(arguments.sta, liberty, cell_verilog(cell, inputs, output), inputs, related, output, slew,
                         load)
        reported = report_delays(report, cell, related, output)
        for pair in EDGE_PAIRS:
            delays = ", ".join(f"{value * time_ns:.6g} ns ({sense})" for value, sense in reported[pair]) or "none"
            progress(f"  OpenSTA {pair_name(related, output, pair)}: {delays}")
        found, matched = compare(tables, reported, related, output, time_ns)
        problems += found
    except CheckError as error:
        print(f"check_non_unate: error: {liberty} {cell}: {error}", file=sys.stderr, flush=True)
        return 1

    if problems:
        for problem in problems:
            print(f"check_non_unate: error: {liberty} {cell}: {problem}", file=sys.stderr, flush=True)
        print(f"FAIL non-unate {related} to {output} of {cell} in {liberty}: {len(problems)} problem(s)", flush=True)
        return 1
    delays = "; ".join(f"{pair_name(related, output, pair)} "
                       + ", ".join(f"{value:.6g} ns (when {when})" for value, when in matched[pair])
                       for pair in EDGE_PAIRS)
    print(f"PASS non-unate {related} to {output} of {cell} in {liberty} at {arguments.slew} ns and {arguments.load} "
          f"pF, each delay within {BOUND_PCT:g}% of its table: {delays}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
