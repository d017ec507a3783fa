#!/usr/bin/env bash
# ============================================================================
# run_flow.sh : cal_fsm through the stock flow, slack and violations
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SECONDS=0

# Yosys's ABC can hang where TMPDIR is long
export TMPDIR=/tmp
export CAL_FSM_ROOT=$root

# ----------------------------------------------------------------------------
# Stock flow, one thread
# ----------------------------------------------------------------------------
# The flow stops at finish. Its make lvs fails as installed on sky130hd, so
# LVS and KLayout DRC of the block are not run here.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
     >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/cal_fsm/base
reports=$work/reports/sky130hd/cal_fsm/base

# ----------------------------------------------------------------------------
# Slack, one library corner at a time
# ----------------------------------------------------------------------------
run_sta() {
  local corner=$1 lib=$2
  shift 2
  rm -f "$work/sta_$corner.txt"
  if ! env "$@" CAL_FSM_ODB="$results/6_final.odb" CAL_FSM_SPEF="$results/6_final.spef" \
       CAL_FSM_LIB="$libs/$lib" CAL_FSM_SDC="$root/flow/cal_fsm.sdc" CAL_FSM_RESULT="$work/sta_$corner.txt" \
       openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1; then
    echo "error: timing at the $corner corner failed, see $work/sta_$corner.log" >&2
    exit 1
  fi
}

run_sta slow sky130_fd_sc_hd__ss_n40C_1v60.lib CAL_FSM_ANTENNA="$work/antenna.rpt"
run_sta fast sky130_fd_sc_hd__ff_n40C_1v95.lib

# A slack that did not print as a finite number is a failure
figure() {
  awk -v key="$1" '$1 == key && $2 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && ($2 < 1e6 && $2 > -1e6) { print $2; found = 1 }
                   END { if (!found) exit 1 }' "$2" || { echo "error: no $1 figure in $2" >&2; exit 1; }
}

slow_setup=$(figure setup "$work/sta_slow.txt")
fast_setup=$(figure setup "$work/sta_fast.txt")
slow_hold=$(figure hold "$work/sta_slow.txt")
fast_hold=$(figure hold "$work/sta_fast.txt")
antenna=$(figure antenna "$work/sta_slow.txt")
setup=$(printf '%s\n' "$slow_setup" "$fast_setup" | sort -g | head -n 1)
hold=$(printf '%s\n' "$slow_hold" "$fast_hold" | sort -g | head -n 1)

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
test -f "$reports/5_route_drc.rpt" || { echo "error: no routing DRC report in $reports" >&2; exit 1; }
route=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "violations = $((route + antenna))"
printf "setup slack %.3f ns slow, %.3f ns fast; hold slack %.3f ns slow, %.3f ns fast\n" "$slow_setup" "$fast_setup" "$slow_hold" "$fast_hold"
echo "routing DRC $route, antenna $antenna; flow and timing took $SECONDS s"
