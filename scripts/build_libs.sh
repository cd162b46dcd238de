#!/usr/bin/env bash
# Characterise a kit's cells and write its libraries
set -euo pipefail
cd "$(dirname "$0")/.."

kit=${1:?usage: build_libs.sh KIT}
jiwear=${JIWEAR:-build/cmake/jiwear}
python=${PYTHON:-.venv/bin/python}
workers=${WORKERS:-$(nproc)}
kit_file=kits/$kit.toml

stage() {
  local name=$1
  shift
  local started=$SECONDS
  echo "== $kit: $name"
  "$@"
  echo "== $kit: $name took $((SECONDS - started)) s"
}

read -r -a fresh <<< "$("$python" -c 'import sys, tomllib; k = tomllib.load(open(sys.argv[1], "rb")); print(" ".join(c["name"] for c in tomllib.load(open(k["limits"], "rb"))["corner"] if "params" not in c))' "$kit_file")"
read -r -a aged <<< "$("$python" -c 'import sys, tomllib; k = tomllib.load(open(sys.argv[1], "rb")); print(" ".join(c["name"] for c in tomllib.load(open(k["limits"], "rb"))["corner"] if "params" in c))' "$kit_file")"

stage "extraction" env PYTHON="$python" bash scripts/extract_cells.sh "$kit"
stage "reference shifts and signoff netlists" "$python" scripts/reference_shifts.py netlists --kit "$kit_file"

# the arc model is built at the fresh corners; an aged library is the model at its corner's shifts
for corner in "${fresh[@]}"; do
  stage "device fits $corner" "$jiwear" devices --kit "$kit_file" --corner "$corner" \
    --out "build/devices/${kit}_$corner.json" --workers "$workers"
  stage "characterisation $corner" "$jiwear" characterise --kit "$kit_file" --corner "$corner" --workers "$workers"
done
for corner in "${fresh[@]}" "${aged[@]}"; do
  stage "liberty $corner" "$jiwear" liberty --kit "$kit_file" --corner "$corner" \
    --out "build/lib/$corner/jiwear_${kit}_$corner.lib"
done
