#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then its slack, route and CLK checks
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Each run starts from the RTL, so no stage is taken from an earlier run
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results flow.log report.log

# Flow up to the final report and GDS
# The flow's 'make lvs' runs no LVS on this platform, where it only writes
# 'LVS not supported on this platform', so it is left out.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
     finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "ORFS flow failed, log in $out/flow.log" >&2
  exit 1
fi

results=$out/results/ihp-sg13g2/hubcap_seq/base
logs=$out/logs/ihp-sg13g2/hubcap_seq/base

# Timing and CLK fan-out
HUBCAP_SEQ_RESULTS=$results \
HUBCAP_SEQ_SDC=$root/flow/hubcap_seq.sdc \
HUBCAP_SEQ_SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
HUBCAP_SEQ_FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/seq_report.tcl" > report.log 2>&1 \
  || { tail -n 20 report.log; echo "final timing or CLK check failed, log in $out/report.log" >&2; exit 1; }
grep -E '^(CLK drives|slow corner|fast corner)' report.log
for name in setup_slack_ns hold_slack_ns; do
  grep -E "^$name = -?[0-9.]+$" report.log || { echo "no $name in $out/report.log" >&2; exit 1; }
done

# Detailed-route violations
python3 "$root/flow/route_violations.py" "$logs/5_2_route.json" \
  "$out/reports/ihp-sg13g2/hubcap_seq/base/5_route_drc.rpt"
