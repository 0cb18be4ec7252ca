#!/bin/sh
# Place and route the sequencer with the stock OpenROAD flow in build/flow, then print its figures
# The folder is emptied first, because the flow's make rules do not follow changes to these settings.

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=${SIGNOFF_DIR:-$work}/flow.log

rm -rf "$work"
mkdir -p "$work" "$(dirname "$log")"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish > "$log" 2>&1; then
  tail -n 40 "$log"
  echo "the flow failed, see $log"
  exit 1
fi
python3 "$root/flow/figures.py" "$work"
