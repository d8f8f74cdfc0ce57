#!/usr/bin/env bash
# Bulref crossings run
# Runs each block's shortest bench once at every crossing corner of
# crossings/bulref_crossings.toml, JOBS at a time (two by default), and prints each row's verdict.
set -uo pipefail
cd "$(dirname "$0")/.."

corners="ff_hot_low_supply ss_cold_low_rc ss_cold_high_supply ff_cold_high_rc ss_hot_low_supply"
benches="core_dc core_loop short stability psrr load untrimmed startup trim tc noise"
out=build/crossings
mkdir -p "$out"

# run one bench at one corner in its own folder
run_one() {
  local bench=$1 corner=$2
  signoff sim crossings/bulref_crossings.toml "$bench" --corner "$corner" --samples 0 -j 1 \
    --out "$out/$bench.$corner" > "$out/$bench.$corner.log" 2>&1
  echo "crossings: $bench at $corner exited $?"
}

for corner in $corners; do
  for bench in $benches; do
    run_one "$bench" "$corner" &
    while [ "$(jobs -rp | wc -l)" -ge "${JOBS:-2}" ]; do wait -n; done
  done
done
wait

# summarise the figures and rows of every run
for corner in $corners; do
  for bench in $benches; do
    log="$out/$bench.$corner.log"
    echo "== $bench at $corner"
    grep -E "^$bench $corner|^row |rror" "$log" || echo "no figures, see $log"
  done
done
