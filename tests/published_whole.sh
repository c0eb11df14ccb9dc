# Checks that a run published listed corners whole, sourced by the corner cases
#
# published_whole OUT CORNER...: every cell of config/library.toml in each corner's library of OUT,
# and nothing in OUT/report/left_out.tsv. Prints each failure and returns 1 on any.
published_whole() {
  local out=$1 fail=0 corner cell lib
  shift
  for corner in "$@"; do
    lib=$out/lib/$corner/omleak__$corner.lib
    if [ ! -f "$lib" ]; then
      echo "FAIL: $corner was not published" >&2
      fail=1
      continue
    fi
    for cell in $(awk -F'"' '/^name = / && prev == "[[cell]]" { print $2 } { prev = $0 }' config/library.toml); do
      grep -q "cell (\"$cell\")" "$lib" || { echo "FAIL: $cell is missing from $corner" >&2; fail=1; }
    done
  done

  if [ ! -f "$out/report/left_out.tsv" ]; then
    echo "FAIL: $out/report/left_out.tsv is missing" >&2
    fail=1
  elif [ "$(tail -n +2 "$out/report/left_out.tsv" | wc -l)" -ne 0 ]; then
    echo "FAIL: characterise left out:" >&2
    tail -n +2 "$out/report/left_out.tsv" >&2
    fail=1
  fi
  return $fail
}
