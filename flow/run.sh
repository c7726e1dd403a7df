#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/skorect_ctrl/base
reports=$work/reports/ihp-sg13g2/skorect_ctrl/base
logs=$work/logs/ihp-sg13g2/skorect_ctrl/base
platform=$flow_home/platforms/ihp-sg13g2

export SKORECT_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow one stage at a time
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  start=$SECONDS
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: $stage failed, log in $work/flow.log"
    exit 1
  fi
  echo "flow: $stage done in $((SECONDS - start)) s"
done

# Count violations after detailed routing
# The router writes one 'violation type' entry for each violation. Its metrics must agree, so
# that a missing or truncated report is refused rather than read as zero.
drc_report=$reports/5_route_drc.rpt
drc_metrics=$logs/5_2_route.json
if [[ ! -f $drc_report || ! -f $drc_metrics ]]; then
  echo "flow: routing report $drc_report or metrics $drc_metrics missing"
  exit 1
fi
route_drc=$(grep -c '^ *violation type' "$drc_report" || true)
metric_drc=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$drc_metrics")
if [[ -z $metric_drc || $metric_drc != "$route_drc" ]]; then
  echo "flow: routing report gives '$route_drc' violations and metrics '$metric_drc'"
  exit 1
fi
echo "route_drc = $route_drc"

# Time the routed database at each corner alone
worst=
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner"
  output=$(STA_CORNER=$corner STA_LIB=$lib STA_DB=$results/6_final.odb \
    STA_SDC=$root/flow/constraint.sdc STA_SPEF=$results/6_final.spef \
    STA_REPORT=$reports/sta_$corner.rpt \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" 2>&1 | tee "$logs/sta_$corner.log") || {
    echo "$output" | tail -n 20
    echo "flow: timing at the $corner corner failed"
    exit 1
  }
  for check in setup hold; do
    slack=$(echo "$output" | sed -nE "s/^${corner}_${check}_slack_ns = (-?[0-9.]+)$/\1/p")
    if [[ -z $slack ]]; then
      echo "flow: no $check slack at the $corner corner"
      exit 1
    fi
    echo "${corner}_${check}_slack_ns = $slack"
    if [[ -z $worst ]] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
      worst=$slack
    fi
  done
done
echo "worst_slack_ns = $worst"
