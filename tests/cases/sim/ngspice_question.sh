#!/usr/bin/env bash
# Stand-in for ngspice -p: asks its question after a parse error for every line it reads, as ngspice 45 does
echo "Netlist line no. 3:"
echo " Formula() error."
while read -r line; do
  echo "Numparam expansion errors: Run Spice anyway? y/n ?"
done
echo "ERROR: fatal error in ngspice, exit(1)"
exit 1
