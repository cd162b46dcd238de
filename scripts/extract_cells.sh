#!/usr/bin/env bash
# Extract every configured cell of a kit with signoff extract
set -euo pipefail
cd "$(dirname "$0")/.."

kit=${1:?usage: extract_cells.sh KIT}
python=${PYTHON:-.venv/bin/python}
read -r -a cells <<< "$("$python" -c 'import sys, tomllib; print(" ".join(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["cell"]))' "kits/$kit.toml")"
echo "extract_cells: $kit: ${cells[*]}"
signoff extract "signoff/$kit.toml" "${cells[@]}"
