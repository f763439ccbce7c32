#!/usr/bin/env bash
set -euo pipefail

root=$PWD
out=$(realpath -m "${SIGNOFF_DIR:-build/seq/flow}")
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/wake_seq/config.mk" WORK_HOME="$work" \
  PROJECT_ROOT="$root" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  echo "seq_flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi

RESULTS_DIR=$work/results/sky130hd/wake_seq/base \
  openroad -no_init -no_splash -threads 2 -exit flow/wake_seq/final_timing.tcl > "$out/timing.log" 2>&1 \
  || { tail -n 20 "$out/timing.log" >&2; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns|route_violations) = ' "$out/timing.log"
