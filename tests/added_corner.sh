#!/usr/bin/env bash
# Added corner: a corner inside the ss range, between two sample temperatures, must be published whole
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
jobs=${JOBS:-$(nproc)}
out=build/added
corner=ss_110C_1v70

# Append the case's corner to the default configuration, so that the two never drift apart
[ -d build/runs ] || { echo "added corner: build/runs is missing; run omleak characterise first" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
cat config/library.toml tests/cases/added_corner/corner.toml > "$out/library.toml"

# Start from the main run's result tables and direct values, so that only the new corner is simulated
cp -r build/runs "$out/runs"
[ -d build/direct ] && cp -r build/direct "$out/direct"
echo "added corner: characterise with $corner added, in $out"
status=0
build/cmake/omleak -j "$jobs" --config "$out/library.toml" --out "$out" characterise > "$out/characterise.out" || status=$?
grep -E '^(reuse|simulate|characterise:|left out:)' "$out/characterise.out" || true
[ $status -eq 0 ] || { echo "added corner: characterise exited with $status" >&2; exit 1; }

# The corner must be published with every cell of the configuration, and nothing left out
source tests/published_whole.sh
fail=0
published_whole "$out" "$corner" || fail=1

# Name the worst point at the corner
awk -F'\t' -v c="$corner" '$2 == c { r = $8 / $10; if (r > worst) { worst = r; line = $3 " " $4 " " $9 "%" } }
  END { if (line) printf "added corner: worst at %s: %s, %.2f of the bound\n", c, line, worst }' "$out/verify/points.tsv"
[ $fail -eq 0 ] && echo "added corner: $corner published with every cell"
exit $fail
