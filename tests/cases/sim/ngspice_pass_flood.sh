#!/usr/bin/env bash
# Stand-in for ngspice -p: answers the parse marker, then prints note lines for good once a point begins
read -r line
echo "@parsed"
while read -r line; do
  if [ "$line" = 'echo "@point 0"' ]; then
    echo "@point 0"
    while true; do
      echo "Note: still solving"
    done
  fi
done
