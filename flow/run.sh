#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
work=build/flow
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work")

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# A fresh folder, so no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING AT EACH CORNER
results="$PWD/$work/results/ihp-sg13g2/trim_sar/base"
for corner in slow fast; do
  variable="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
  liberty=$("${flow[@]}" --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$liberty" ]; then
    echo "the flow names no Liberty for $corner" >&2
    exit 1
  fi
  FLOW_RESULTS="$results" CORNER="$corner" CORNER_LIBERTY="$liberty" \
    openroad -no_init -threads 1 -exit flow/corner.tcl > "$work/$corner.log" 2>&1 || {
    tail -n 20 "$work/$corner.log" >&2
    echo "the $corner timing session failed, see $work/$corner.log" >&2
    exit 1
  }
done
