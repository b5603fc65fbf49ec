#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/tia_sequencer/base
cores=${NUM_CORES:-$(nproc)}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow, from the RTL to the filled and routed design
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_SOURCE="$root" \
    NUM_CORES="$cores" finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "the flow failed, log in $work/flow.log" >&2
  exit 1
fi

# the routed design at each corner with a 5 % derate
for corner in slow fast; do
  case $corner in
    slow) libraries=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libraries=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results TIMING_CORNER=$corner TIMING_LIBRARIES=$libraries \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > timing_$corner.log 2>&1 || {
      cat timing_$corner.log >&2
      exit 1
    }
  grep -E "^(setup|hold)_slack_${corner}_ns = " timing_$corner.log
  test "$(grep -cE "^(setup|hold)_slack_${corner}_ns = " timing_$corner.log)" -eq 2
done

# the detailed router's checker on the final design, fill included
rm -f drc.rpt
RESULTS_DIR=$results DRC_REPORT=$work/drc.rpt \
  openroad -no_init -no_splash -exit "$root/flow/drc.tcl" > drc.log 2>&1 || {
    tail -40 drc.log >&2
    exit 1
  }
count=$(grep -c '^violation type' drc.rpt) || test "$count" = 0
echo "route_violations = $count"
