#!/usr/bin/env python3
# Transient count of a CI stage against its budget

import argparse
import sys
import tomllib
from pathlib import Path


class BudgetError(Exception):
    pass


def read_budget(path, stage):
    try:
        with open(path, "rb") as file:
            budget = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"cannot read the budget {path}: {error}")
    entry = budget.get("stage", {}).get(stage)
    if entry is None:
        raise BudgetError(f"{path} has no [stage.{stage}]")
    count = entry.get("transients")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise BudgetError(f"{path} [stage.{stage}] transients is not a count: {count!r}")
    return count


# Each jiwear command of the stage appended one line: the command and its transient count
def read_counts(path):
    if not Path(path).is_file():
        raise BudgetError(f"no transient log {path}: the stage ran no jiwear command or did not log it")
    counts = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise BudgetError(f"{path} line {number} is not 'command count': {line!r}")
        counts.append((fields[0], int(fields[1])))
    if not counts:
        raise BudgetError(f"{path} is empty")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--budget", required=True)
    parser.add_argument("--stage", required=True)
    parser.add_argument("--log", required=True)
    args = parser.parse_args(argv)
    try:
        budget = read_budget(args.budget, args.stage)
        counts = read_counts(args.log)
    except BudgetError as error:
        print(f"ERROR transients {args.stage}: {error}")
        return 1
    total = sum(count for _, count in counts)
    by_command = {}
    for command, count in counts:
        by_command[command] = by_command.get(command, 0) + count
    detail = ", ".join(f"{command} {count}" for command, count in sorted(by_command.items()))
    verdict = "PASS" if total <= budget else "FAIL"
    print(f"{verdict} transients {args.stage} (budget {budget}): {total} ({detail})")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
