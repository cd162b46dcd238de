#!/usr/bin/env python3
"""POCV path sigma of a chain of one cell arc, read by OpenSTA from a written library, against the root-sum-square of
the stage sigmas that this script reads from the library's own ocv_sigma tables at each stage's slew and load."""
import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# OpenSTA prints 7 decimals here and the library holds 6 significant digits, so 1% is far above their rounding and far
# below a sigma summed stage by stage or scaled by 2
BOUND_PCT = 1.0
QUANTILE = 3.0


class CheckError(Exception):
    pass


def progress(message):
    print(f"check_pocv_chain: {message}", flush=True)


# Library tables

def group_body(text, start):
    """The text between the brace that opens at or after start and its closing brace."""
    open_at = text.find("{", start)
    if open_at < 0:
        raise CheckError("a group without its opening brace")
    depth = 0
    for at in range(open_at, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:at]
    raise CheckError("a group without its closing brace")


def groups(text, kind, name=None):
    """Bodies of the groups of one kind directly in text, with the name in their parentheses."""
    found = []
    for match in re.finditer(rf"(?<![\w]){re.escape(kind)}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{{", text):
        if name is None or match.group(1) == name:
            body = group_body(text, match.end() - 1)
            found.append((match.group(1), body))
    return found


def numbers(text, where):
    try:
        values = [float(item) for item in text.replace("\\", "").split(",")]
    except ValueError:
        raise CheckError(f"{where}: {text.strip()[:60]!r} is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CheckError(f"{where}: not a list of finite numbers")
    return values


def table_of(body, where):
    index_1 = re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)', body)
    index_2 = re.search(r'index_2\s*\(\s*"([^"]*)"\s*\)', body)
    values = re.search(r"values\s*\(([^)]*)\)", body)
    if not (index_1 and index_2 and values):
        raise CheckError(f"{where}: no index_1, index_2 and values")
    slews = numbers(index_1.group(1), f"{where} index_1")
    loads = numbers(index_2.group(1), f"{where} index_2")
    rows = [numbers(row, f"{where} values") for row in re.findall(r'"([^"]*)"', values.group(1))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckError(f"{where}: values do not fit {len(slews)} by {len(loads)} indices")
    if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
        raise CheckError(f"{where}: indices do not rise")
    return slews, loads, rows


def sigma_tables(text, cell, related, output):
    """ocv_sigma_cell_rise and ocv_sigma_cell_fall of one arc, each as (slews, loads, rows)."""
    cells = groups(text, "cell", cell)
    if len(cells) != 1:
        raise CheckError(f"the library holds {len(cells)} cells named {cell}")
    pins = groups(cells[0][1], "pin", output)
    if len(pins) != 1:
        raise CheckError(f"{cell} holds {len(pins)} pins named {output}")
    timings = [body for _, body in groups(pins[0][1], "timing")
               if re.search(rf'related_pin\s*:\s*"{re.escape(related)}"\s*;', body)]
    if len(timings) != 1:
        raise CheckError(f"{cell} {output} holds {len(timings)} timing groups related to {related}")
    tables = {}
    for edge in ("rise", "fall"):
        found = groups(timings[0], f"ocv_sigma_cell_{edge}")
        if len(found) != 1:
            raise CheckError(f"{cell} {related} to {output} holds {len(found)} ocv_sigma_cell_{edge} tables")
        where = f"{cell} {related} to {output} ocv_sigma_cell_{edge}"
        if not re.search(r"sigma_type\s*:\s*early_and_late\s*;", found[0][1]):
            raise CheckError(f"{where}: sigma_type is not early_and_late")
        tables[edge] = table_of(found[0][1], where)
    return tables


def bilinear(table, slew, load):
    """The table read as OpenSTA reads an NLDM table between its points; a point outside it is refused."""
    slews, loads, rows = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CheckError(f"slew {slew} and load {load} lie outside the table ({slews[0]} to {slews[-1]}, "
                         f"{loads[0]} to {loads[-1]})")
    i = min(max(k for k in range(len(slews)) if slews[k] <= slew), len(slews) - 2)
    j = min(max(k for k in range(len(loads)) if loads[k] <= load), len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j] + (1 - x) * y * rows[i][j + 1]
            + x * y * rows[i + 1][j + 1])


# OpenSTA report

ROW = re.compile(r"^\s*((?:-?[0-9]+\.[0-9]+\s+){1,4})([v^])\s+(\S+)(?:\s+\((\S+)\))?\s*$")
CLOCK_ROW = re.compile(r"^\s*(?:-?[0-9]+\.[0-9]+\s+){1,3}clock (?:\S+ \((?:rise|fall) edge\)|network delay \(\w+\))$")


def check_constrained(text):
    """Refuses a report that found no path, and a path whose endpoint is unconstrained. The chain is timed against a
    virtual clock, so its path must end at an endpoint clocked by it, with a required time and a slack."""
    if re.search(r"^No paths found\.?\s*$", text, flags=re.M):
        raise CheckError("OpenSTA found no path from the input to the output ('No paths found.'); a stage of the chain "
                         "has no timing arc of that edge in the library")
    endpoint = re.search(r"^Endpoint: (.*)$", text, flags=re.M)
    if not endpoint:
        raise CheckError("the path report names no endpoint")
    unconstrained = (re.search(r"^\(Path is unconstrained\)", text, flags=re.M)
                     or re.search(r"^Path Group: unconstrained\s*$", text, flags=re.M)
                     or "clocked by" not in endpoint.group(1))
    if unconstrained:
        raise CheckError(f"the path ends at an unconstrained endpoint ({endpoint.group(1).strip()}), where the chain's "
                         "virtual clock should time it")
    if not (re.search(r"^\s*-?[0-9.]+\s+data required time\s*$", text, flags=re.M)
            and re.search(r"^\s*-?[0-9.]+\s+slack \((MET|VIOLATED)\)\s*$", text, flags=re.M)):
        raise CheckError(f"the path to {endpoint.group(1).strip()} has no required time and slack, so its endpoint is "
                         "not constrained")


def path_rows(text):
    """Rows of one report_checks path with the fields cap, slew and input pins, up to its data arrival time: the
    numbers before the edge, the edge, the pin and its cell."""
    check_constrained(text)
    rows, arrival = [], None
    body = text.split("-" * 20, 1)
    if len(body) != 2:
        raise CheckError("the path report has no table")
    for line in body[1].splitlines():
        if line.startswith("---"):
            continue
        if not line.strip():
            break
        if line.strip().endswith("data arrival time"):
            arrival = float(line.split()[0])
            break
        if CLOCK_ROW.match(line):
            continue
        match = ROW.match(line)
        if not match:
            if re.search(r"input external delay$", line):
                continue
            raise CheckError(f"unread line of the path report: {line.strip()!r}")
        figures = [float(value) for value in match.group(1).split()]
        rows.append({"figures": figures, "edge": "rise" if match.group(2) == "^" else "fall",
                     "pin": match.group(3), "cell": match.group(4)})
    if arrival is None or not rows:
        raise CheckError("the path report has no data arrival time")
    return rows, arrival


def split_reports(text):
    """The late and the mean report of pocv_chain.tcl."""
    parts = re.split(r"^pocv quantile (\S+)\s*$", text, flags=re.M)
    reports = {parts[k]: parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    if set(reports) != {"3", "0"}:
        raise CheckError(f"OpenSTA printed the quantiles {sorted(reports)}, not 3 and 0")
    return reports["3"], reports["0"]


def stages(rows, cell, related, output):
    """Each stage of the chain: its instance, output edge, input slew and load, from the mean report."""
    found = []
    for at, row in enumerate(rows):
        if row["cell"] != cell or not row["pin"].endswith("/" + output):
            continue
        instance = row["pin"][:-len(output) - 1]
        if len(row["figures"]) != 4:
            raise CheckError(f"{row['pin']}: the path report gives no load")
        driven = [earlier for earlier in rows[:at] if earlier["pin"] == f"{instance}/{related}"]
        if len(driven) != 1 or len(driven[0]["figures"]) != 3:
            raise CheckError(f"{row['pin']}: the path report gives no input slew at {instance}/{related}")
        found.append({"instance": instance, "edge": row["edge"], "slew": driven[0]["figures"][0],
                      "load": row["figures"][0]})
    return found


def judge(sta_sigma, table_sigma, percent=BOUND_PCT):
    if not (math.isfinite(sta_sigma) and math.isfinite(table_sigma)) or table_sigma <= 0 or sta_sigma < 0:
        raise CheckError(f"path sigma {sta_sigma} against {table_sigma} cannot be judged")
    error = abs(sta_sigma - table_sigma)
    bound = percent / 100.0 * table_sigma
    return error <= bound, error, bound


# Run

def chain_verilog(cell, related, output, sides, count):
    ties = "".join(f", .{pin}(1'b{level})" for pin, level in sides)
    lines = ["module chain (a, y);", "  input a;", "  output y;",
             f"  wire {', '.join(f'n{k}' for k in range(1, count))};" if count > 1 else ""]
    for k in range(1, count + 1):
        source = "a" if k == 1 else f"n{k - 1}"
        target = "y" if k == count else f"n{k}"
        lines.append(f"  {cell} u{k} (.{related}({source}){ties}, .{output}({target}));")
    lines.append("endmodule")
    return "\n".join(line for line in lines if line) + "\n"


def run_sta(sta, liberty, verilog, slew, load, edge):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "chain.v").write_text(verilog)
        script = folder / "run.tcl"
        script.write_text(
            f"set liberty {{{Path(liberty).resolve()}}}\nset verilog {{{folder / 'chain.v'}}}\nset top chain\n"
            f"set input a\nset output y\nset slew {slew!r}\nset load {load!r}\nset edge {edge}\n"
            f"source {{{ROOT / 'sta' / 'pocv_chain.tcl'}}}\n")
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                    text=True)
        except OSError as error:
            raise CheckError(f"cannot run OpenSTA ({sta}): {error.strerror}") from None
    said = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\b(Error|Warning)\b", said):
        raise CheckError(f"OpenSTA did not read {liberty} cleanly: {said[-600:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True, help="written library, read with sta::set_pocv_mode normal")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--related", required=True, help="input pin of the arc, which each stage drives")
    parser.add_argument("--output", required=True)
    parser.add_argument("--side", action="append", default=[], help="side pin tied to a level, PIN=0 or PIN=1")
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--slew", type=float, required=True, help="transition at the chain's input, library units")
    parser.add_argument("--load", type=float, required=True, help="load on the chain's output, library units")
    parser.add_argument("--sta", default="sta")
    arguments = parser.parse_args(argv)

    failures = 0
    try:
        sides = []
        for text in arguments.side:
            pin, _, level = text.partition("=")
            if not pin or level not in ("0", "1"):
                raise CheckError(f"--side takes PIN=0 or PIN=1, got {text!r}")
            sides.append((pin, level))
        if arguments.stages < 2:
            raise CheckError("--stages must be at least 2")
        try:
            text = Path(arguments.liberty).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"cannot read {arguments.liberty}: {error}") from None
        tables = sigma_tables(text, arguments.cell, arguments.related, arguments.output)
        verilog = chain_verilog(arguments.cell, arguments.related, arguments.output, sides, arguments.stages)
        progress(f"{arguments.stages} stages of {arguments.cell} {arguments.related} to {arguments.output} from "
                 f"{arguments.liberty}, input slew {arguments.slew}, load {arguments.load} (library units)")

        for edge in ("rise", "fall"):
            late, mean = split_reports(run_sta(arguments.sta, arguments.liberty, verilog, arguments.slew,
                                               arguments.load, edge))
            _, late_arrival = path_rows(late)
            mean_rows, mean_arrival = path_rows(mean)
            found = stages(mean_rows, arguments.cell, arguments.related, arguments.output)
            if len(found) != arguments.stages:
                raise CheckError(f"the path report holds {len(found)} stages, not {arguments.stages}")

            # stage sigmas read from the tables here, summed as variances
            sigmas = []
            for stage in found:
                sigma = bilinear(tables[stage["edge"]], stage["slew"], stage["load"])
                sigmas.append(sigma)
                progress(f"  {stage['instance']} output {stage['edge']}: slew {stage['slew']}, load {stage['load']}, "
                         f"ocv_sigma_cell_{stage['edge']} read here {sigma:.7g}")
            tables_rss = math.sqrt(sum(sigma * sigma for sigma in sigmas))
            sta_sigma = (late_arrival - mean_arrival) / QUANTILE
            passed, error, bound = judge(sta_sigma, tables_rss)
            print(f"{'PASS' if passed else 'FAIL'} POCV path sigma of {arguments.stages} stages from a {edge} input "
                  f"(bound {BOUND_PCT:g}%): OpenSTA {sta_sigma:.7g} (late arrival {late_arrival:.7g}, mean "
                  f"{mean_arrival:.7g}) against the root-sum-square of the table sigmas {tables_rss:.7g}, error {error:.3g} of "
                  f"{bound:.3g}; the stage sigmas summed would give {sum(sigmas):.7g}", flush=True)
            failures += 0 if passed else 1
    except CheckError as error:
        print(f"check_pocv_chain: error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"POCV chain {'FAIL' if failures else 'PASS'}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
