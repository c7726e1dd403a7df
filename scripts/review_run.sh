#!/usr/bin/env bash
# Design-review runs at the typical corner, recorded in doc/runs
set -uo pipefail
cd "$(dirname "$0")/.."
run=${1:?which run: field-on, act-edge or field-loss}
mkdir -p doc/runs
config=scripts/review.toml

case "$run" in
  field-on)
    # drive estimated for 2.3 Vp at 1 mA once switching is active
    bench=field_on; at="drive=${DRIVE:-3.15}" ;;
  act-edge)
    # eight clock delays across one 73.7 ns field cycle
    bench=act_edge; at="t_clk=$(seq -s, 20 9.2 85 | sed 's/\([0-9.]*\)/\1n/g')" ;;
  field-loss)
    bench=field_loss; at="" ;;
  *)
    echo "unknown run $run"; exit 2 ;;
esac

# run it, keeping going on a failure so that the failure is recorded too
echo "running $bench at tt ${at:+(--at $at)}"
signoff sim "$config" "$bench" --corner tt --samples 0 ${at:+--at "$at"}
status=$?

# record every figure and error that each point printed
out=doc/runs/$bench.txt
{
  echo "# $bench at tt, schematic, made by: make $run"
  echo "# command: signoff sim $config $bench --corner tt --samples 0 ${at:+--at $at}"
  echo "# signoff sim exit status: $status"
  for log in build/signoff/review.sim.$bench/spec/$bench/*/run.log; do
    echo "## $(basename "$(dirname "$log")")"
    grep -E '^[a-z_0-9]+ += |^Error|Timestep too small' "$log" | sed 's/  */ /g'
  done
} > "$out"
echo "recorded in $out"
exit $status
