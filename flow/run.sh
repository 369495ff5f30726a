#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
run=$(realpath -m "${1:?usage: flow/run.sh RUN_FOLDER}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
export NUM_CORES=$(nproc)

# OpenMP threads that spin while one of them waits for a core shared with another
# job took 100 s of CPU for a placement that needs 0.4 s, so they wait passively.
export OMP_WAIT_POLICY=PASSIVE

# The stock flow skips steps whose results look up to date, so every run starts empty.
if [ -n "$(ls -A "$run" 2>/dev/null)" ]; then
  echo "run folder $run is not empty" >&2
  exit 1
fi
mkdir -p "$run"

# STOCK FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run" finish > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log"
  echo "flow failed, log in $run/flow.log" >&2
  exit 1
fi

# SLACK, ONE CORNER AT A TIME
for corner in slow fast; do
  if ! FLOW_DIR="$flow" RUN_DIR="$run" CORNER="$corner" \
      openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$flow/slack.tcl" > "$run/slack_$corner.log" 2>&1; then
    tail -n 40 "$run/slack_$corner.log"
    echo "timing at the $corner corner failed" >&2
    exit 1
  fi
  echo "$corner corner:"
  grep -E '^(worst slack|cells|core_area)' "$run/slack_$corner.log"
done

# ROUTING
grep 'Number of violations' "$run/logs/ihp-sg13g2/sar_controller/base/5_2_route.log" | tail -n 1
