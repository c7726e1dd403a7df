#!/usr/bin/env bash
# Each block's shortest testbench at the crossing corners, recorded in doc/runs
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
record=doc/runs/crossings.txt
corners=ss_cold,ff_hot_lowvdd,ss_cold_bcs,ff_hot_wcs
benches="cmp_delay ldo_dc bias_start"
mkdir -p doc/runs

# run every bench at every crossing corner, going on past a failure
command="signoff sim scripts/crossings.toml $benches --corner $corners --samples 0 --schematic -j ${JOBS:-2} --out $out"
echo "crossings: $command"
$command
status=$?

# record every figure and error of each run
{
  echo "# block testbenches at the crossing corners (schematic), made by: make crossings"
  echo "# corners of scripts/crossings.toml: ss_cold; ff, 85 C, VDD 1.08 V, 2.3 Vp;"
  echo "# ss with bcs passives at -20 C; ff with wcs passives at 85 C"
  echo "# command: $command"
  echo "# signoff sim exit status: $status"
  found=0
  for log in "$out"/spec/*/*/run.log; do
    [ -f "$log" ] || continue
    found=1
    echo "## $(basename "$(dirname "$(dirname "$log")")") $(basename "$(dirname "$log")")"
    grep -E '^[a-z_0-9]+ += |^Error|[Tt]imestep too small' "$log" | sed 's/  */ /g'
  done
  [ "$found" = 1 ] || echo "Error: no run left a log in $out"
} > "$record"
echo "crossings: recorded in $record"
exit $status
