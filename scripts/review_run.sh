#!/usr/bin/env bash
# Design-review runs, recorded in doc/runs
set -uo pipefail
cd "$(dirname "$0")/.."
run=${1:?which run: field-on, field-loss, field-dip, act-edge or start-low}
mkdir -p doc/runs
config=scripts/review.toml

# bench and default corners of each run; a second argument gives the corners (tt,ss_cold)
case "$run" in
  field-on)
    bench=field_on; corners=tt,ss_cold; at="" ;;
  field-loss)
    bench=field_loss; corners=tt,ss_cold; at="" ;;
  field-dip)
    bench=field_dip; corners=ss_cold,tt; at="" ;;
  act-edge)
    # eight clock delays across one 73.7 ns field cycle
    bench=act_edge; corners=ff_hot; at="t_clk=$(seq -s, 20 9.2 85 | sed 's/\([0-9.]*\)/\1n/g')" ;;
  start-low)
    bench=start_low; corners=tt,ss_cold,ss_hot,ff_hot; at="" ;;
  *)
    echo "unknown run $run"; exit 2 ;;
esac
corners=${2:-$corners}
out=${REVIEW_OUT:-build/signoff/review.sim.$bench}
jobs=${REVIEW_JOBS:-2}

# extra points from the environment, for example REVIEW_AT=t_stop=60u for a shortened run
if [ -n "${REVIEW_AT:-}" ]; then
  at="${at:+$at }--at $REVIEW_AT"
  at=${at#--at }
fi

# run it, keeping going on a failure so that the failure is recorded too
command="signoff sim $config $bench -j $jobs --corner $corners --samples 0${at:+ --at $at} --out $out"
echo "running: $command"
$command
status=$?

# record every figure and error that each point printed
record=doc/runs/$bench.txt
{
  echo "# $bench, on the extracted rect_core with the other blocks as schematics, made by: make $run"
  echo "# command: $command"
  echo "# signoff sim exit status: $status"
  for log in "$out"/spec/$bench/*/run.log; do
    echo "## $(basename "$(dirname "$log")")"
    grep -E '^[a-z_0-9]+ += |^Error|Timestep too small' "$log" | sed 's/  */ /g'
  done
} > "$record"
echo "recorded in $record"
exit $status
