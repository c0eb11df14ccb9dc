#!/usr/bin/env bash
# Stand-in for ngspice -p: prints note lines for good and never reaches the parse marker
while true; do
  echo "Note: still reading the deck"
done
