#!/usr/bin/env bash
# Planted misses: publish everything but the cell that misses at its corner, and the cell that misses at a
# range point of the tt section
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
jobs=${JOBS:-$(nproc)}
copy=$root/build/planted
corner=tt_100C_1v80
cell=omleak_nand4_1
range_cell=omleak_maj3_1

# Copy the sources, the compiler cache, the extracted views, the result tables and the direct values of the main run
[ -d build/runs ] || { echo "planted miss: build/runs is missing; run omleak characterise first" >&2; exit 1; }
[ -d build/extract ] || { echo "planted miss: build/extract is missing; run omleak characterise first" >&2; exit 1; }
[ -d build/direct ] || { echo "planted miss: build/direct is missing; run omleak characterise first" >&2; exit 1; }
echo "planted miss: copying the project to $copy"
rm -rf "$copy"
mkdir -p "$copy/build"
git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$copy"
cp -r build/runs "$copy/build/runs"
cp -r build/extract "$copy/build/extract"
cp -r build/direct "$copy/build/direct"
cp -r build/ccache "$copy/build/ccache"

# Apply the deliberate bugs and build the copy as a fault build
for fault in planted_miss planted_range_miss; do
  echo "planted miss: applying tests/faults/$fault.patch"
  patch -s -d "$copy" -p1 < "tests/faults/$fault.patch"
done
(cd "$copy" && bash tests/fault_build.sh) | tee "$copy/build/fault-build.txt"

# Refit, stage, verify and publish the tt section from the copied tables
echo "planted miss: characterise --collect --section tt in the copy"
(cd "$copy" && build/fault/omleak -j "$jobs" characterise --collect --section tt) > "$copy/build/characterise.out"
awk -F'\t' 'NR > 1 { total++; if ($7 == "stored") stored++ } END {
  printf "planted miss: the first verify pass took %d of %d direct values from the store\n", stored, total }' \
  "$copy/build/verify/points.tsv"

status=0
fail() {
  echo "planted miss: FAIL: $*" >&2
  status=1
}

# Compile again only the source that the patch touched; the checks below show that it ran
grep -qx "fault build: compiled again: src/characterise.cpp; from the cache: [1-9][0-9]* objects" \
  "$copy/build/fault-build.txt" || fail "the fault build did not compile exactly src/characterise.cpp again"

# Leave the cell out of its corner only
lib=$copy/build/lib/$corner/omleak__$corner.lib
[ -f "$lib" ] || fail "$corner was not published"
if [ -f "$lib" ]; then
  grep -q "cell (\"$cell\")" "$lib" && fail "$cell is still in $corner"
  for kept in sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1; do
    grep -q "cell (\"$kept\")" "$lib" || fail "$kept is missing from $corner"
  done
fi
published=0
for other in "$copy"/build/lib/*/omleak__*.lib; do
  grep -q "cell (\"$range_cell\")" "$other" && fail "$range_cell, which misses at a range point, is in $(basename "$other")"
  [ "$other" = "$lib" ] && continue
  published=$((published + 1))
  grep -q "cell (\"$cell\")" "$other" || fail "$cell is missing from $(basename "$other")"
done
expected=$(find build/lib -name 'omleak__tt_*.lib' | wc -l)
[ "$published" -eq $((expected - 1)) ] || fail "$published other libraries published, $((expected - 1)) expected"

# List the cell with its measured error
row=$(awk -F'\t' -v c="$corner" -v n="$cell" '$1 == c && $2 == n' "$copy/build/report/left_out.tsv")
echo "planted miss: left out: $row"
case "$row" in
  *"verify miss of "*%*) ;;
  *) fail "left_out.tsv gives no measured error for $cell at $corner" ;;
esac
awk -F'\t' -v c="$corner" -v n="$cell" '$1 == n && $2 == c' "$copy/build/verify/excluded.tsv" | grep -q . ||
  fail "build/verify/excluded.tsv does not list $cell at $corner"

# List the range cell at every tt corner, with the range point and its measured error
for file in "$copy"/build/lib/tt_*/omleak__tt_*.lib; do
  tt=$(basename "$(dirname "$file")")
  row=$(awk -F'\t' -v c="$tt" -v n="$range_cell" '$1 == c && $2 == n' "$copy/build/report/left_out.tsv")
  case "$row" in
    *"verify miss of "*%*" at range point tt_range_"*) ;;
    *) fail "left_out.tsv gives no range point miss for $range_cell at $tt: $row" ;;
  esac
  awk -F'\t' -v c="$tt" -v n="$range_cell" '$1 == n && $2 == c && $6 ~ /^tt_range_/' "$copy/build/verify/excluded.tsv" |
    grep -q . || fail "build/verify/excluded.tsv does not list $range_cell at $tt with its range point"
done
echo "planted miss: range point miss: $(awk -F'\t' -v n="$range_cell" '$2 == n' "$copy/build/report/left_out.tsv" | head -n 1)"

# Start again from the same exclusion list
(cd "$copy" && build/fault/omleak -j "$jobs" characterise --collect --section tt) > "$copy/build/characterise2.out"
grep -q "cell (\"$cell\")" "$lib" && fail "a second run published $cell at $corner again"
grep -l "cell (\"$range_cell\")" "$copy"/build/lib/*/omleak__*.lib && fail "a second run published $range_cell again"

[ $status -eq 0 ] && echo "planted miss: $cell left out of $corner and $range_cell out of every tt corner, with their" \
  "figures; $published other libraries published"
exit $status
