#!/usr/bin/env bash
# Fault build: the patched omleak of a copy of the project
set -euo pipefail

# A copied build/cmake still names the original's sources in its CMake cache, so the copy gets a
# folder of its own. ccache serves every object whose source and headers the patch left alone.
# build/fault sits as deep as build/cmake, so that the relative paths that ccache hashes match.
command -v ccache >/dev/null || { echo "fault build: ccache is not on PATH" >&2; exit 1; }
[ -d build/ccache ] || echo "fault build: no build/ccache from the original build, so every source is compiled"
export CCACHE_DIR=$PWD/build/ccache CCACHE_BASEDIR=$PWD CCACHE_NOHASHDIR=1
export CCACHE_LOGFILE=$PWD/build/fault-ccache.log
rm -rf build/fault "$CCACHE_LOGFILE"
ccache --zero-stats > /dev/null

# Configure and build the program alone
echo "fault build: building the patched omleak in build/fault"
cmake -S . -B build/fault -G Ninja -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null
if ! cmake --build build/fault --target omleak > build/fault-build.out 2>&1; then
  cat build/fault-build.out >&2
  exit 1
fi

# Name the sources compiled again and count the objects taken from the cache
compiled=$(awk '/Source file:/ { source[$2] = $NF } /Result: cache_miss/ { print source[$2] }' "$CCACHE_LOGFILE" |
  sed 's|^\.\./\.\./||' | sort | paste -sd ' ')
cached=$(ccache --print-stats | awk '$1 == "direct_cache_hit" || $1 == "preprocessed_cache_hit" { n += $2 } END { print n + 0 }')
echo "fault build: compiled again: ${compiled:-none}; from the cache: $cached objects"
