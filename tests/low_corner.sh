#!/usr/bin/env bash
# Low corner: a tt corner below tt's listed voltages moves the tt samples, and tt must stay whole
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
jobs=${JOBS:-$(nproc)}
out=build/low
corner=tt_025C_1v28

# Append the case's corner to the default configuration, so that the two never drift apart
rm -rf "$out"
mkdir -p "$out"
cat config/library.toml tests/cases/low_corner/corner.toml > "$out/library.toml"

# Characterise tt from empty result tables, because every tt sample voltage moves
echo "low corner: characterise tt with $corner added, in $out"
status=0
build/cmake/omleak -j "$jobs" --config "$out/library.toml" --out "$out" characterise --section tt \
  > "$out/characterise.out" || status=$?
grep -E '^(characterise:|left out:)' "$out/characterise.out" || true
[ $status -eq 0 ] || { echo "low corner: characterise exited with $status" >&2; exit 1; }

# Every tt corner must be published with every cell, and nothing left out
mapfile -t corners < <(awk -F'"' '/^\[\[/ { block = $0; name = "" }
  block == "[[corner]]" && /^name = / { name = $2 }
  block == "[[corner]]" && /^section = "tt"/ { print name }' "$out/library.toml")
[ ${#corners[@]} -gt 1 ] || { echo "low corner: found ${#corners[@]} tt corners in $out/library.toml" >&2; exit 1; }
echo "low corner: tt corners ${corners[*]}"
source tests/published_whole.sh
fail=0
published_whole "$out" "${corners[@]}" || fail=1

# Name the worst tt range point
awk -F'\t' '$2 ~ /^tt_range_/ { r = $8 / $10; if (r > worst) { worst = r; line = $2 " " $3 " " $4 " " $9 "%" } }
  END { if (line) printf "low corner: worst range point %s, %.2f of the bound\n", line, worst; else exit 1 }' \
  "$out/verify/points.tsv" || { echo "low corner: no tt range point in $out/verify/points.tsv" >&2; fail=1; }
[ $fail -eq 0 ] && echo "low corner: every tt corner published with every cell"
exit $fail
