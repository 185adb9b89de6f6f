#!/usr/bin/env bash
# sar_ctrl through the kit's stock OpenROAD flow
# Runs OpenROAD-flow-scripts ($FLOW_HOME) on rtl/sar_ctrl.sv with flow/config.mk, PLATFORM ihp-sg13g2, to a
# routed block; every output under build/flow/. Then prints the routed block's figures (flow/figures.tcl).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# a fresh run: no result of an earlier one is reused
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" BREVE_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "run.sh: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

export RESULTS_DIR=$work/results/ihp-sg13g2/sar_ctrl/base
export REPORTS_DIR=$work/reports/ihp-sg13g2/sar_ctrl/base
export BREVE_ROOT=$root
openroad -no_init -no_splash -threads 2 -exit "$root/flow/figures.tcl" > figures.log 2>&1 || {
  cat figures.log >&2
  echo "run.sh: the figures could not be read, see build/flow/figures.log" >&2
  exit 1
}
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' figures.log
