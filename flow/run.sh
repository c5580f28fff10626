#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/gaspar_cfg/base
logs=$work/logs/sky130hd/gaspar_cfg/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

# Yosys's abc stalls under a long TMPDIR.
export TMPDIR=/tmp

# SYNTHESIS TO DETAILED ROUTE
rm -rf "$work"
mkdir -p "$work/timing"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json")

# SIGN-OFF TIMING
# One corner a session, each with the routed parasitics and the SDC's 5% derates.
figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2")
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "no single $1 in $2" >&2
    return 1
  fi
  echo "$value"
}

setup=""
hold=""
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  if ! GASPAR_RESULTS=$results GASPAR_SDC=$root/flow/constraint.sdc \
      GASPAR_LIB=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
      openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "timing/$name.log" 2>&1; then
    tail -n 5 "timing/$name.log"
    echo "timing at $name failed, see $work/timing/$name.log" >&2
    exit 1
  fi
  corner_setup=$(figure setup_slack_ns "timing/$name.log")
  corner_hold=$(figure hold_slack_ns "timing/$name.log")
  echo "$name (${corner#*:}): setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(printf '%s\n' $setup $corner_setup | sort -g | head -n 1)
  hold=$(printf '%s\n' $hold $corner_hold | sort -g | head -n 1)
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
