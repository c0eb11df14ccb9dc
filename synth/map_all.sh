#!/usr/bin/env bash
# Map the small design with every written library, hd and hdll
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
design=${MAP_DESIGN:-tests/cases/map_small.v}
top=${MAP_TOP:-map_small}
out=build/map
mkdir -p "$out"

# Map each library
shopt -s nullglob
libs=(build/lib/*/omleak__*.lib)
if [ ${#libs[@]} -eq 0 ]; then
  echo "map: no library under build/lib" >&2
  exit 1
fi
hdll_libs=(build/hdll/lib/*/omleak_hdll__*.lib)
if [ ${#hdll_libs[@]} -eq 0 ]; then
  echo "map: no library under build/hdll/lib" >&2
  exit 1
fi
libs+=("${hdll_libs[@]}")
status=0
printf '| library | cells used | cell count |\n|---|---|---|\n' > "$out/report.md"
for lib in "${libs[@]}"; do
  name=$(basename "$lib" .lib)
  echo "map: $name"
  if ! TMPDIR=/tmp MAP_LIB="$lib" MAP_DESIGN="$design" MAP_TOP="$top" MAP_OUT="$out/$name.v" \
      yosys -q -c synth/map.tcl > "$out/$name.yosys.log" 2>&1; then
    echo "map: $name FAILED (see $out/$name.yosys.log)" >&2
    tail -5 "$out/$name.yosys.log" >&2
    status=1
    continue
  fi
  used=$(awk '/sky130_fd_sc_hd(ll)?__|omleak_/ && NF >= 2 && $1 ~ /^[0-9]+$/ {print $NF "=" $1}' "$out/$name.v.stat" | sort | paste -sd ' ')
  count=$(awk '/sky130_fd_sc_hd(ll)?__|omleak_/ && NF >= 2 && $1 ~ /^[0-9]+$/ {n += $1} END {print n + 0}' "$out/$name.v.stat")
  if [ "$count" -eq 0 ]; then
    echo "map: $name mapped onto no library cell" >&2
    status=1
  fi
  printf '| %s | %s | %s |\n' "$name" "$used" "$count" >> "$out/report.md"
done
cat "$out/report.md"
exit $status
