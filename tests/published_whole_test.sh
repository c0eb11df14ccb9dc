#!/usr/bin/env bash
# Tests of published_whole on made-up build folders
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/published_whole.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Write a folder that publishes CORNER... with every cell of config/library.toml
make_out() {
  local out=$1 corner cell
  shift
  mkdir -p "$out/report"
  printf 'corner\tcell\treason\n' > "$out/report/left_out.tsv"
  for corner in "$@"; do
    mkdir -p "$out/lib/$corner"
    for cell in $(awk -F'"' '/^name = / && prev == "[[cell]]" { print $2 } { prev = $0 }' config/library.toml); do
      echo "  cell (\"$cell\") {" >> "$out/lib/$corner/omleak__$corner.lib"
    done
  done
}

expect() {
  local want=$1 name=$2 got=0
  shift 2
  published_whole "$@" 2> "$work/stderr" || got=1
  if [ "$got" -eq "$want" ]; then
    echo "published_whole: $name: returned $got as expected"
  else
    echo "published_whole: $name: returned $got, expected $want" >&2
    cat "$work/stderr" >&2
    failures=$((failures + 1))
  fi
}

# Check a whole publish
make_out "$work/whole" tt_025C_1v80 tt_025C_1v28
expect 0 "whole" "$work/whole" tt_025C_1v80 tt_025C_1v28

# Check a cell missing from the second corner only
make_out "$work/cell" tt_025C_1v80 tt_025C_1v28
sed -i '/"omleak_aoi221_1"/d' "$work/cell/lib/tt_025C_1v28/omleak__tt_025C_1v28.lib"
expect 1 "cell missing from the last corner" "$work/cell" tt_025C_1v80 tt_025C_1v28
expect 1 "cell missing from the first corner" "$work/cell" tt_025C_1v28 tt_025C_1v80

# Check a corner that was not published
make_out "$work/corner" tt_025C_1v80
expect 1 "corner not published" "$work/corner" tt_025C_1v80 tt_025C_1v28

# Check one row left out
make_out "$work/left" tt_025C_1v80
printf 'tt_025C_1v80\tomleak_nand4_1\tverify miss of 5.1%%\n' >> "$work/left/report/left_out.tsv"
expect 1 "one row left out" "$work/left" tt_025C_1v80

# Check a missing left-out table and an empty library file
make_out "$work/table" tt_025C_1v80
rm "$work/table/report/left_out.tsv"
expect 1 "left-out table missing" "$work/table" tt_025C_1v80
make_out "$work/empty" tt_025C_1v80
: > "$work/empty/lib/tt_025C_1v80/omleak__tt_025C_1v80.lib"
expect 1 "empty library file" "$work/empty" tt_025C_1v80

[ $failures -eq 0 ] || { echo "published_whole: $failures cases failed" >&2; exit 1; }
echo "published_whole: every case as expected"
