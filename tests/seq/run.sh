#!/bin/sh
# Compile and run the sequencer bench in Icarus, printing failures = N
# A bench that does not compile or stops early still prints a failure count and exits non-zero.

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"

if ! iverilog -g2012 -Wall -o "$work/seq_tb.vvp" "$root/rtl/seq.sv" "$root/tests/seq/seq_tb.sv" \
    > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "the sequencer or its bench did not compile"
  echo "failures = 1"
  exit 1
fi

vvp -n "$work/seq_tb.vvp" > "$work/sim.log" 2>&1
status=$?
cat "$work/sim.log"
if [ $status -ne 0 ] || ! grep -q "^failures = " "$work/sim.log"; then
  echo "the bench stopped before its count"
  echo "failures = 1"
  exit 1
fi
