#!/usr/bin/env bash
# Build this copy's jiwear and run one project check on it
# signoff's faults check runs this in a clean copy and in a copy with a planted bug, so it must compile the copy's
# own sources: a CMake tree copied from elsewhere would rebuild the original ones.
set -euo pipefail
cd "$(dirname "$0")/../.."

# The compiler cache that make build filled travels with the copy, so only what the patch touches recompiles.
echo "check.sh: building build/fault/jiwear"
cached=(env -u LC_CTYPE -u LC_MESSAGES LANG=C LC_ALL=C CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
        CCACHE_NOHASHDIR=true)
"${cached[@]}" ccache --zero-stats > /dev/null
"${cached[@]}" cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null
"${cached[@]}" cmake --build build/fault -j 2 --target jiwear > /dev/null
"${cached[@]}" ccache --show-stats 2>/dev/null | grep -E "^ *(Hits|Misses):" | head -2 | sed 's/^/check.sh: compiler cache /' || true

check=${1:?usage: check.sh shift-table|chi-square|duty-time [options]}
shift
case "$check" in
  shift-table)
    .venv/bin/python scripts/check_shift_table.py --jiwear build/fault/jiwear --cell sky130_fd_sc_hd__nand3_2 \
      --work build/fault/shift_table "$@"
    ;;
  chi-square)
    # pull-up devices of nand3_2 at the aged corner's stress
    build/fault/jiwear sample --length 150 --width 1000 --duty 0.5 --time 1e8 --count 10000 --seed 11 \
      --chi-json build/fault/chi_square.json > /dev/null
    .venv/bin/python scripts/chi_square_reference.py build/fault/chi_square.json
    ;;
  duty-time)
    # The model and its signoff netlist come from the copy's build folder, made before the bug was planted. inv_1 A to
    # Y is run because its model passes every point of the check, where nand3_2 A to Y stands in signoff/pending.
    for duty in 0 0.5 1; do
      .venv/bin/python scripts/reference_shifts.py table --kit kits/sky130hd.toml --cell sky130_fd_sc_hd__inv_1 \
        --duty "$duty" --time 1e8 --json "build/fault/reference_$duty.json" > /dev/null
    done
    build/fault/jiwear duty-time --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__inv_1 --arc A:Y \
      --time 1e8 --reference 0=build/fault/reference_0.json --reference 0.5=build/fault/reference_0.5.json \
      --reference 1=build/fault/reference_1.json --csv build/fault/duty_time.csv --workers 2
    ;;
  *)
    echo "check.sh: unknown check '$check'" >&2
    exit 2
    ;;
esac
