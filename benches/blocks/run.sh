#!/bin/sh
# Runs each block bench at tt with the sign-off's ngspice start-up file.
# Fails when ngspice fails, prints an error, any measure fails, or a figure misses its row
# in rows.txt.
# Usage: run.sh FOLDER_OF_SPICEINIT LOG_FOLDER DECK...
set -u
init=$1
logs=$2
shift 2
mkdir -p "$logs"
status=0
written=""
for deck in "$@"; do
  log=$logs/$(basename "$deck" .spice).log
  written="$written $log"
  if ! SPICE_USERINIT_DIR=$init ngspice -b "$deck" > "$log" 2>&1; then
    echo "$deck: ngspice exited with an error, see $log" >&2
    status=1
  fi
  cat "$log"
  if ! grep -q "Compatibility modes selected: hs a" "$log"; then
    echo "$deck: ngspice did not read the sign-off's start-up file" >&2
    status=1
  fi
  if grep -Eiq "failed!|= *failed *$|^ *error" "$log"; then
    echo "$deck: a measure or command failed, see $log" >&2
    status=1
  fi
done
if ! python3 "$(dirname "$0")/rows.py" "$(dirname "$0")/rows.txt" $written; then
  echo "a block bench missed its rows" >&2
  status=1
fi
exit $status
