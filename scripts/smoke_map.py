#!/usr/bin/env python3
"""Map a small combinational design onto each written Liberty library with Yosys and ABC, and fail on any Yosys or
ABC error, on an unmapped internal cell or on a netlist that holds no cell of the library."""
import argparse
import json
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "synth" / "smoke.v"
TEMPLATE = ROOT / "synth" / "smoke.ys"
TOP = "smoke"
TIMEOUT_S = 300

# Log lines that stop a pass. Every warning stops it too, except those in TOLERATED.
FAULTS = [re.compile(pattern) for pattern in (
    r"\bERROR\b", r"\bError\b", r"\bcmd error\b", r"\bcannot be used\b", r"\bfailed with status\b",
    r"\bWarnings?\b", r"[Ss]egmentation fault")]

# ABC's scorr warns on any design without flops, and Yosys closes with a count of its own warnings, each of which
# has already stopped the pass on its own line.
TOLERATED = [re.compile(pattern) for pattern in (
    r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$",
    r"^Warnings: \d+ unique messages?, \d+ total$")]

AREA = re.compile(r"^\s*Chip area for (?:module|top module) '\\?" + TOP + r"':\s*([0-9.eE+-]+)\s*$", re.M)


class MapError(Exception):
    pass


def progress(message):
    print(f"smoke_map: {message}", flush=True)


# Library

def library_cells(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MapError(f"cannot read {path}: {error}") from None
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise MapError(f"{path} holds no library group")
    cells = set(re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", text, re.M))
    if not cells:
        raise MapError(f"{path} holds no cell")
    return cells


# Yosys log

def log_faults(text, paths=()):
    """Numbered log lines that stop a pass. The given paths are blanked first, so a folder name cannot trip a
    pattern."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        scanned = line.rstrip()
        for path in sorted(map(str, paths), key=len, reverse=True):
            scanned = scanned.replace(path, "<path>")
        if any(pattern.search(scanned) for pattern in FAULTS) and not any(
                pattern.search(scanned) for pattern in TOLERATED):
            found.append((number, line.strip()))
    return found


def mapped_cells(netlist_json):
    try:
        design = json.loads(Path(netlist_json).read_text())
    except (OSError, ValueError) as error:
        raise MapError(f"cannot read the mapped netlist {netlist_json}: {error}") from None
    modules = design.get("modules", {})
    if set(modules) != {TOP}:
        raise MapError(f"the mapped design holds the modules {sorted(modules)}, not {TOP} alone")
    return Counter(cell["type"] for cell in modules[TOP].get("cells", {}).values())


def judge(counts, cells):
    internal = sorted(kind for kind in counts if kind.startswith("$"))
    if internal:
        raise MapError("unmapped internal cells remain: " + ", ".join(f"{kind} {counts[kind]}" for kind in internal))
    foreign = sorted(kind for kind in counts if kind not in cells)
    if foreign:
        raise MapError("cells from outside the library: " + ", ".join(foreign))
    if not counts:
        raise MapError("the mapped design holds no cell of the library")


# Run

def map_onto(yosys, liberty, out):
    cells = library_cells(liberty)
    stem = Path(liberty).name.removesuffix(".lib")
    netlist = out / f"{stem}.v"
    netlist_json = out / f"{stem}.json"
    log = out / f"{stem}.log"
    for stale in (netlist, netlist_json, log):
        stale.unlink(missing_ok=True)

    # Fill in the script
    quoted = {name: f'"{Path(path).resolve()}"' for name, path in (
        ("verilog", DESIGN), ("liberty", liberty), ("netlist", netlist), ("json", netlist_json))}
    if any('"' in value[1:-1] for value in quoted.values()):
        raise MapError("a path holds a double quote, which Yosys cannot read")
    script = out / f"{stem}.ys"
    script.write_text(TEMPLATE.read_text().format(**quoted))

    # Run Yosys
    progress(f"mapping {DESIGN.name} onto {liberty} ({len(cells)} cells), log {log}")
    try:
        result = subprocess.run([yosys, "-s", str(script)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=TIMEOUT_S)
    except OSError as error:
        raise MapError(f"cannot run Yosys ({yosys}): {error.strerror}") from None
    except subprocess.TimeoutExpired:
        raise MapError(f"Yosys did not finish within {TIMEOUT_S} s") from None
    said = result.stdout
    log.write_text(said)

    # Judge the log
    faults = log_faults(said, [script] + [Path(path).resolve() for path in (liberty, DESIGN, out)])
    listed = "".join(f"\n  {log}:{number}: {line}" for number, line in faults)
    if result.returncode != 0:
        status = f"signal {-result.returncode}" if result.returncode < 0 else f"status {result.returncode}"
        raise MapError(f"Yosys exited with {status}" + (listed or f"\n  last line: {said.strip()[-200:]}"))
    if faults:
        raise MapError(f"the Yosys log holds {len(faults)} error or warning lines" + listed)
    area = AREA.search(said)
    if not area:
        raise MapError(f"the Yosys log gives no chip area for {TOP}")

    # Judge the netlist
    counts = mapped_cells(netlist_json)
    judge(counts, cells)
    if not netlist.is_file():
        raise MapError(f"Yosys wrote no netlist {netlist}")
    return counts, float(area.group(1)), netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", action="append", required=True, help="library to map onto, repeatable")
    parser.add_argument("--out", required=True, help="folder for the scripts, logs and mapped netlists")
    parser.add_argument("--yosys", default="yosys")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    stems = [Path(liberty).name.removesuffix(".lib") for liberty in arguments.liberty]
    if len(set(stems)) != len(stems):
        print("smoke_map: error: two libraries share a file name, so their netlists would collide", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    failures = 0
    for liberty in arguments.liberty:
        try:
            counts, area, netlist = map_onto(arguments.yosys, liberty, out)
        except MapError as error:
            print(f"FAIL smoke map onto {liberty}: {error}", flush=True)
            failures += 1
            continue
        listed = ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items()))
        print(f"PASS smoke map onto {liberty}: {sum(counts.values())} cells ({listed}), area {area:g}, "
              f"netlist {netlist}", flush=True)
    print(f"smoke map {'FAIL' if failures else 'PASS'}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
