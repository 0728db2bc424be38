#!/bin/sh
# Runs each block bench at tt with the sign-off's ngspice start-up file.
# Fails when ngspice fails, prints an error, or any measure fails.
# Usage: run.sh FOLDER_OF_SPICEINIT LOG_FOLDER DECK...
set -u
init=$1
logs=$2
shift 2
mkdir -p "$logs"
status=0
for deck in "$@"; do
  log=$logs/$(basename "$deck" .spice).log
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
exit $status
