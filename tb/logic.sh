#!/usr/bin/env bash
# Bulref trim register bench under Verilator
set -euo pipefail
cd "$(dirname "$0")/.."

model=model/bulref_model.sv
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# check the sources and the nominal LSB
for file in rtl/bulref_trim.sv "$model" tb/bulref_trim_tb.sv trim/target.inc; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done
lsb=$(sed -n 's/^\.param .*lsb=\([0-9.eE+-]*\).*/\1/p' trim/target.inc)
[ -n "$lsb" ] || { echo "logic: no lsb in trim/target.inc" >&2; exit 1; }

# build with Verilator
echo "logic: building with $(verilator --version)" >&2
rm -rf "$work/obj"
if ! verilator --binary --timing --build-jobs 1 --timescale 1ns/1ps --sched-zero-delay --top-module bulref_trim_tb \
    --Mdir "$work/obj" -o bulref_trim_tb \
    rtl/bulref_trim.sv "$model" tb/bulref_trim_tb.sv > "$work/build.log" 2>&1; then
  cat "$work/build.log" >&2
  echo "logic: the Verilator build failed" >&2
  exit 1
fi

# run, figure from a finished run only
echo "logic: running with +lsb=$lsb" >&2
if ! "$work/obj/bulref_trim_tb" +lsb="$lsb" > "$work/run.log" 2>&1; then
  cat "$work/run.log"
  echo "logic: the simulation failed" >&2
  exit 1
fi
grep -v '^failures = ' "$work/run.log" || true
figures=$(grep -c '^failures = [0-9]*$' "$work/run.log" || true)
[ "$figures" = 1 ] || { echo "logic: the run printed $figures figure lines" >&2; exit 1; }
grep '^failures = ' "$work/run.log"
