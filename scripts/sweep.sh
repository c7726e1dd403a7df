#!/usr/bin/env bash
# Whole circuit at typical process over the amplitude and temperature ranges, recorded in doc/runs
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/sweep
record=doc/runs/sweep.txt
jobs=${JOBS:-3}
mkdir -p doc/runs

# run every point, going on past a failure so that it is recorded too
command="signoff sim signoff/skorect.toml top --corner tt --samples 0 --at iload=0.01 --at vin=2.3,2.55,2.8 --at temp=-20,27,85 -j $jobs --out $out"
echo "sweep: $command"
$command
status=$?

# record every figure, error and simulator stop of each point
{
  echo "# top at tt process, 10 mA, over amplitude and temperature (schematic unless the"
  echo "# configuration gives rect_core a layout), made by: make sweep"
  echo "# command: $command"
  echo "# signoff sim exit status: $status"
  found=0
  for log in "$out"/spec/top/*/run.log; do
    [ -f "$log" ] || continue
    found=1
    echo "## $(basename "$(dirname "$log")")"
    grep -E '^[a-z_0-9]+ += |^Error|[Tt]imestep too small|doAnalyses|simulation interrupted' "$log" | sed 's/  */ /g'
  done
  [ "$found" = 1 ] || echo "Error: no point left a run log in $out"
} > "$record"
echo "sweep: recorded in $record"
exit $status
