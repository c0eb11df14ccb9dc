#!/usr/bin/env bash
# omleak test run: unit tests, characterisation, proof, mapping and sign-off
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
jobs=${JOBS:-$(nproc)}
omleak=build/cmake/omleak
hdll=(--config config/library_hdll.toml --bounds spec/leakage_hdll.toml --out build/hdll)
stage_start=$SECONDS
times=()

stage() {
  local now=$SECONDS
  if [ -n "${stage_name:-}" ]; then
    times+=("$(printf '%-28s %5d s' "$stage_name" $((now - stage_start)))")
  fi
  stage_name=$1
  stage_start=$now
  if [ -n "$stage_name" ]; then
    echo
    echo "=== $stage_name"
  fi
}

# Print each stage's time, also after a failure
finish() {
  stage ""
  echo
  echo "=== stage times"
  printf '%s\n' "${times[@]}"
}
trap finish EXIT

# Check the tools
stage "tools"
for tool in cmake ninja ccache ngspice magic netgen yosys sta signoff stdbuf patch git gnuplot; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

# Build through ccache, whose cache in build/ serves the fault builds of patched copies
stage "build"
export CCACHE_DIR=$root/build/ccache CCACHE_BASEDIR=$root CCACHE_NOHASHDIR=1
cmake -S . -B build/cmake -G Ninja -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/cmake -j "$jobs"

# Unit tests, less the listed misses of signoff/pending (rows "miss:NAME  Suite.Test: figure")
stage "unit tests"
misses=$(awk '$1 ~ /^miss:/ && $2 ~ /^[A-Za-z0-9_]+\.[A-Za-z0-9_]+:$/ { sub(/:$/, "", $2); print $2 }' signoff/pending |
  paste -sd '|')
if [ -n "$misses" ]; then
  ctest --test-dir build/cmake --output-on-failure -j "$jobs" -E "^($misses)\$"
else
  ctest --test-dir build/cmake --output-on-failure -j "$jobs"
fi

# Listed misses must still fail; one that passes must leave the list
if [ -n "$misses" ]; then
  stage "listed misses"
  if ctest --test-dir build/cmake -j "$jobs" -R "^($misses)\$" > build/misses.out 2>&1; then
    cat build/misses.out
    echo "a listed miss now passes: remove its row from signoff/pending" >&2
    exit 1
  fi
  grep -E 'Test +#' build/misses.out || true
  echo "listed misses fail as listed (they do not fail this run):"
  awk '$1 ~ /^miss:/' signoff/pending
fi

# One transistor of each size with the shipped models and with the copy that every deck loads
stage "model bins"
$omleak -j "$jobs" bins
$omleak -j "$jobs" "${hdll[@]}" bins

# gmin floor study
stage "floor study"
$omleak -j "$jobs" floor --check --report build/report/floor.md
$omleak -j "$jobs" "${hdll[@]}" floor --check --report build/report/floor_hdll.md

# Characterise, verify the staged libraries and publish those that pass, hd and hdll
stage "characterise"
$omleak -j "$jobs" characterise
$omleak -j "$jobs" "${hdll[@]}" characterise

# Extracted views over their netlists of record, against single devices
stage "view ratios report"
$omleak -j "$jobs" view-ratios --report build/report/extraction.md
$omleak -j "$jobs" "${hdll[@]}" view-ratios --report build/report/extraction_hdll.md

# Every cell or corner left out must stand on the pending list, as NAME:liberty:CELL/CORNER/present
check_left_out() {
  local name=$1 table=$2 status=0 corner cell reason key listed pattern
  [ -f "$table" ] || { echo "left out: $table is missing" >&2; return 1; }
  while IFS=$'\t' read -r corner cell reason; do
    if [ "$cell" = "*" ]; then key="$name:liberty:$corner/present"; else key="$name:liberty:$cell/$corner/present"; fi
    listed=0
    while read -r pattern _; do
      # shellcheck disable=SC2254
      case "$key" in $pattern) listed=1 ;; esac
    done < <(awk -v prefix="$name:liberty:" 'index($1, prefix) == 1 {print $1}' signoff/pending)
    if [ $listed -eq 0 ]; then
      echo "left out but not on signoff/pending: $key ($reason)" >&2
      status=1
    else
      echo "left out and listed: $key ($reason)"
    fi
  done < <(tail -n +2 "$table")
  return $status
}
stage "left out"
check_left_out omleak build/report/left_out.tsv
check_left_out omleak_hdll build/hdll/report/left_out.tsv

# The published libraries are the files that characterise's verify passes read and passed
stage "published"
$omleak verify --published
$omleak "${hdll[@]}" verify --published

# The committed samples against direct runs
stage "verify committed samples"
$omleak -j "$jobs" verify --report build/verify-committed liberty/omleak__*.lib
$omleak -j "$jobs" "${hdll[@]}" verify --report build/hdll/verify-committed liberty/omleak_hdll__*.lib

# A planted miss in a patched copy leaves one cell out of one corner and publishes the rest
stage "planted miss"
JOBS=$jobs bash tests/planted_miss.sh

# A listed miss of a stage (row "miss:NAME  SCRIPT: figure") must still fail, and does not fail this run
run_stage_case() {
  local name=$1 script=$2
  if ! grep -q "^miss:$name[[:space:]]" signoff/pending; then
    JOBS=$jobs bash "$script"
    return
  fi
  if JOBS=$jobs bash "$script"; then
    echo "the listed miss miss:$name now passes: remove its row from signoff/pending" >&2
    return 1
  fi
  echo "listed miss, which does not fail this run:"
  grep "^miss:$name[[:space:]]" signoff/pending
}

# A corner added between two ss sample temperatures is published whole
stage "added corner"
run_stage_case added-corner tests/added_corner.sh

# A corner below tt's listed voltages moves the tt samples, and tt is published whole
stage "low corner"
run_stage_case low-corner tests/low_corner.sh

# Kit cells that a user adds, from their Magic views in shared decks, at two tt corners
stage "kit cells"
kitcells=(--config tests/cases/kitcells/library.toml --bounds tests/cases/kitcells/bounds.toml --out build/kitcells)
$omleak -j "$jobs" "${kitcells[@]}" characterise
check_left_out kitcells build/kitcells/report/left_out.tsv
$omleak -j "$jobs" "${kitcells[@]}" view-ratios --report build/report/extraction_kitcells.md

# Read into OpenSTA and map with Yosys
stage "opensta"
STA_LIBS="$(ls build/lib/*/omleak__*.lib build/hdll/lib/*/omleak_hdll__*.lib | tr '\n' ' ')" sta -no_init -no_splash -exit sta/read_libs.tcl \
  | tee build/sta.out
if grep -Eq 'Warning|Error' build/sta.out; then
  echo "OpenSTA complained" >&2
  exit 1
fi
stage "map"
synth/map_all.sh

# Kit cells against the shipped tables, and one multiplier per corner against the written values
stage "calibrate"
$omleak -j "$jobs" calibrate --report build/report/calibration.md
$omleak -j "$jobs" "${hdll[@]}" calibrate --report build/report/calibration_hdll.md
stage "multiplier"
$omleak multiplier --report build/report/multiplier.md

# Mapped designs: OpenSTA's total leakage against ngspice of the same netlist
stage "design"
$omleak -j "$jobs" design --report build/report/design.md
$omleak -j "$jobs" "${hdll[@]}" design --cases tests/cases/design/designs_hdll.toml --report build/report/design_hdll.md

# The job array of a small library on a one-node Slurm cluster, against a local run of it
stage "slurm"
JOBS=$jobs bash tests/slurm.sh

# Sign-off of both libraries, each whole
for name in omleak omleak_hdll; do
  stage "signoff $name"
  signoff run "signoff/$name.toml" | tee "build/signoff_$name.out"
  verdict=$(tail -n 1 "build/signoff_$name.out")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff $name did not pass: $verdict" >&2; exit 1 ;;
  esac
done

# Open items
stage "pending"
echo "signoff/pending:"
cat signoff/pending
