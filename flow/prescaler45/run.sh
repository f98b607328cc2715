#!/usr/bin/env bash
# prescaler45 place and route
set -euo pipefail
cd "$(dirname "$0")/../.."

work="$PWD/build/block"
results="$work/results/ihp-sg13g2/prescaler45/base"
log="$work/flow.txt"
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$PWD/flow/prescaler45/config.mk" WORK_HOME="$work")

# Run one group of flow steps, with its output in the flow's log
step() {
  echo "block: $*"
  if ! "${flow[@]}" "$@" >>"$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "block: $* failed; the whole log is $log" >&2
    exit 1
  fi
}

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"

step synth
step do-floorplan
step do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp

# Carry the placement past the resizer, which stops with RSZ-0022 when the library has
# no buffer, and bd33 has none yet
echo "block: resizer skipped, no bd33 buffer"
cp "$results/3_3_place_gp.odb" "$results/3_4_place_resized.odb"
step do-3_5_place_dp do-3_place do-3_place.sdc

# Carry it past clock tree synthesis too, for the same reason: CLK drives one divider
# and each Q the next, so no net needs a tree
echo "block: clock tree skipped, no bd33 buffer"
cp "$results/3_place.odb" "$results/4_1_cts.odb"
cp "$results/3_place.sdc" "$results/4_cts.sdc"
step do-4_cts
step do-route
step do-finish
step do-gds
echo "block: done in $SECONDS s"
