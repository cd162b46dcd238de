#!/usr/bin/env bash
# Arc models and libraries of one kit
#   build_libs.sh KIT characterise        refit every cell into the committed models, char/KIT
#   build_libs.sh KIT refit KIT:CELL...   refit the kit's named cells through the job list into build/refit
#   build_libs.sh KIT place [KIT:CELL...] check the committed models, compare the kit's refitted cells with them,
#                                         place them in build/char and write every corner's library
# Cells of other kits in the KIT:CELL list are left out, so that one list can name the fixed cells of every kit.
set -euo pipefail
cd "$(dirname "$0")/.."

kit=${1:?usage: build_libs.sh KIT characterise|refit|place [CELL...]}
mode=${2:?usage: build_libs.sh KIT characterise|refit|place [CELL...]}
shift 2
jiwear=${JIWEAR:-build/cmake/jiwear}
python=${PYTHON:-.venv/bin/python}
workers=${WORKERS:-$(nproc)}
kit_file=kits/$kit.toml
cells=()
for pair in "$@"; do
  [[ $pair == *:* ]] || { echo "build_libs.sh: '$pair' is not KIT:CELL" >&2; exit 2; }
  if [ "${pair%%:*}" = "$kit" ]; then cells+=("${pair#*:}"); fi
done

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

# Run one phase of the job list, as many jobs at once as there are workers. A job takes up to all workers when there
# are few jobs, so that the last job of a phase does not run alone on one core.
run_phase() {
  local corner=$1 phase=$2
  shift 2
  local named=()
  for cell in "$@"; do named+=(--cell "$cell"); done
  local count
  count=$("$jiwear" jobs --kit "$kit_file" --corner "$corner" "${named[@]}" --phase "$phase" | wc -l)
  local each=$(((2 * workers + count - 1) / count))
  each=$((each < workers ? each : workers))
  echo "== $kit: phase $phase, $count jobs, $workers at once on $each workers each"
  "$jiwear" jobs --kit "$kit_file" --corner "$corner" "${named[@]}" --phase "$phase" --workers "$each" \
    --out build/refit --work build/work/refit --jiwear "$jiwear" | xargs -d '\n' -P "$workers" -I {} sh -c '{}'
}

case "$mode" in
  characterise)
    for corner in "${fresh[@]}"; do
      stage "characterisation $corner" "$jiwear" characterise --kit "$kit_file" --corner "$corner" \
        --out "char/$kit" --work build/work/characterise --workers "$workers"
    done
    ;;
  refit)
    [ ${#cells[@]} -gt 0 ] || { echo "build_libs.sh: $kit has no cell to refit" >&2; exit 2; }
    for corner in "${fresh[@]}"; do
      rm -rf "build/refit/$corner" "build/work/refit/$corner"
      for phase in setup sweep assemble; do stage "refit $corner, phase $phase" run_phase "$corner" "$phase" "${cells[@]}"; done
    done
    ;;
  place)
    for corner in "${fresh[@]}"; do
      refits=()
      for cell in "${cells[@]}"; do refits+=(--refit "build/refit/$corner/$cell.json"); done
      rm -rf "build/char/$corner"
      stage "committed models $corner" "$jiwear" models --kit "$kit_file" --corner "$corner" "${refits[@]}" \
        --out build/char
    done
    for corner in "${fresh[@]}" "${aged[@]}"; do
      stage "liberty $corner" "$jiwear" liberty --kit "$kit_file" --corner "$corner" --pending signoff/pending \
        --out "build/lib/$corner/jiwear_${kit}_$corner.lib"
    done
    ;;
  *)
    echo "build_libs.sh: unknown mode '$mode'" >&2
    exit 2
    ;;
esac
