#!/usr/bin/env bash
# Stand-in for ngspice -p: answers the parse marker, reports an error at the first point and keeps reading
read -r line
echo "@parsed"
while read -r line; do
  if [ "$line" = 'echo "@point 0"' ]; then
    echo "@point 0"
    echo "Error: no such device or model name vzz"
  fi
done
