#!/usr/bin/env bash
# Bulref trim register reset test under Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"

# build with Icarus
echo "reset: building with $(iverilog -V 2>&1 | head -n 1)" >&2
rm -f "$work/reset.vvp"
if ! iverilog -g2012 -o "$work/reset.vvp" rtl/bulref_trim.sv tb/bulref_trim_reset_tb.sv \
    > "$work/build.log" 2>&1; then
  cat "$work/build.log" >&2
  echo "reset: the Icarus build failed" >&2
  exit 1
fi

# run, figure from a finished run only
if ! vvp -n "$work/reset.vvp" > "$work/run.log" 2>&1; then
  cat "$work/run.log"
  echo "reset: the simulation failed" >&2
  exit 1
fi
grep -v '^unknown_outputs = ' "$work/run.log" || true
figures=$(grep -c '^unknown_outputs = [0-9]*$' "$work/run.log" || true)
[ "$figures" = 1 ] || { echo "reset: the run printed $figures figure lines" >&2; exit 1; }
grep '^unknown_outputs = ' "$work/run.log"
