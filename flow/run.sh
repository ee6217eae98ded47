#!/bin/sh
# usage: flow/run.sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/bist/base
logs=$work/logs/ihp-sg13g2/bist/base
stdcell_lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp
export PROJECT_ROOT="$root"

# a fresh run every time, so that no old result can stand in
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# run from the work folder, because the flow writes some scratch files where it runs
if ! (cd "$work" && timeout 900 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s of wall time on 2 cores"

# each corner in its own session, with the derate of the SDC
for corner in slow fast; do
  case $corner in
    slow) liberty=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
      timeout 300 openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# figures
awk -v metrics="$logs/5_2_route.json" '
  /^timing (slow|fast) setup -?[0-9.]+ hold -?[0-9.]+$/ {
    printf "%s corner: setup slack %s ns, hold slack %s ns\n", $2, $4, $6
    if (setup == "" || $4 + 0 < setup + 0) setup = $4
    if (hold == "" || $6 + 0 < hold + 0) hold = $6
    corners++
  }
  END {
    if (corners != 2) { print "flow: slack not read at both corners" > "/dev/stderr"; exit 1 }
    printf "setup_slack_ns = %s\nhold_slack_ns = %s\n", setup, hold
  }' "$work/timing_slow.log" "$work/timing_fast.log"

violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || { echo "flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }
echo "route_violations = $violations"
