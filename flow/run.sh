#!/usr/bin/env bash
# meissa_ctrl through the stock ORFS flow for ihp-sg13g2, in build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"
export MEISSA_ROOT=$PWD
work=$PWD/build/flow
threads=${FLOW_THREADS:-2}

rm -rf "$work"
mkdir -p "$work"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$MEISSA_ROOT/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" "$@"
}

# The flow's lvs target fails with the kit as installed, so it is not run.
orfs finish
orfs drc

# both library corners with the 5 % derate, on the routed and extracted design
orfs run RUN_SCRIPT="$MEISSA_ROOT/flow/report.tcl" RUN_LOG_NAME_STEM=7_meissa_report
