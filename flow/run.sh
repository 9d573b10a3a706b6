#!/bin/sh
# Gurix logic flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "flow: PDK_ROOT does not hold ihp-sg13g2" >&2
  exit 1
fi

# Copy the design to the work folder
# The flow writes beside its inputs, so it runs on a copy and never on the
# repository or on FLOW_HOME.
rm -rf "$work"
mkdir -p "$work/design/rtl"
cp "$root"/rtl/*.sv "$root"/rtl/*.svh "$work/design/rtl/"
cp "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/*.tcl "$work/design/"

# Run every step to the final reports
echo "flow: running in $work with $cores threads"
start=$(date +%s)
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$work/design/config.mk" \
  FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  finish > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log" >&2
    echo "flow: make failed, log in $work/make.log" >&2
    exit 1
  }
echo "flow: finished in $(( $(date +%s) - start )) s, log in $work/make.log"
