#!/usr/bin/env bash
# Trim register flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work="$root/build/flow"
results="$work/results/sky130hd/bulref_trim/base"
reports="$work/reports/sky130hd/bulref_trim/base"
logs="$work/logs/sky130hd/bulref_trim/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
cores=${FLOW_CORES:-2}

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

# check the tools
for tool in make yosys openroad sta; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -d "$libs" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

# run the flow from a clean work folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: running the flow in build/flow on $cores threads"
start=$(date +%s)
if ! make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    finish > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  fail "the flow stopped, see build/flow/make.log"
fi
echo "flow: flow finished in $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "results/$file is missing"
done

# count the routing markers left
# detailed_route writes one violation block per marker and an empty file when clean.
drc="$reports/5_route_drc.rpt"
[ -f "$drc" ] || fail "the detailed-routing report 5_route_drc.rpt is missing"
violations=$(grep -c '^violation type' "$drc" || true)
grep -q 'Number of violations = ' "$logs/5_2_route.log" \
  || fail "the routing log gives no violation count"
logged=$(grep 'Number of violations = ' "$logs/5_2_route.log" | tail -n 1 | sed 's/.*= *//; s/\.$//')
[ "$logged" = "$violations" ] || fail "the report lists $violations markers, the log $logged"

# time each corner on its own
for corner in slow fast; do
  case $corner in
    slow) lib="$libs/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
    fast) lib="$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
  esac
  echo "flow: timing the routed block at the $corner corner ($(basename "$lib"))"
  STA_LIB="$lib" STA_NETLIST="$results/6_final.v" STA_SPEF="$results/6_final.spef" \
    STA_SDC="$root/flow/constraint.sdc" \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; fail "OpenSTA stopped at the $corner corner"; }
  if grep -E '^(Error|\[ERROR)' "$work/sta_$corner.log" >&2; then
    fail "OpenSTA reported errors at the $corner corner"
  fi
  for check in setup hold; do
    value=$(sed -n "s/^sta: ${check}_ns = //p" "$work/sta_$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at the $corner corner (read '$value')"
    printf -v "${check}_${corner}" '%s' "$value"
  done
done

# read area and cell count from the routed design
cat > "$work/size.tcl" <<'TCL'
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set units [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP" } {
    incr cells
  }
}
puts "size: die_um2 = [expr {double([$die dx]) * [$die dy] / $units / $units}]"
puts "size: core_um2 = [expr {double([$core dx]) * [$core dy] / $units / $units}]"
puts "size: cells = $cells"
TCL
FLOW_ODB="$results/6_final.odb" openroad -no_init -no_splash -exit "$work/size.tcl" \
  > "$work/size.log" 2>&1 || { cat "$work/size.log" >&2; fail "the routed database could not be read"; }
area=$(sed -n 's/^size: die_um2 = //p' "$work/size.log")
cells=$(sed -n 's/^size: cells = //p' "$work/size.log")
[[ $area =~ ^[0-9.]+$ && $cells =~ ^[0-9]+$ ]] || fail "no area or cell count in size.log"

# print the figures
echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "route_violations = $violations"
echo "area_um2 = $area"
echo "cells = $cells"
