#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail
shopt -s inherit_errexit

if [[ ! -f flow/config.mk || -z "${FLOW_HOME:-}" ]]; then
  echo "flow/run.sh runs from the project root with FLOW_HOME set" >&2
  exit 1
fi
if [[ $# -gt 1 || ( $# -eq 1 && $1 != --write-supply ) ]]; then
  echo "usage: flow/run.sh [--write-supply]" >&2
  exit 1
fi

export TMPDIR=/tmp
export WORK_HOME=build/flow
export DESIGN_CONFIG=flow/config.mk
export NUM_CORES=$(nproc)
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile")

# Start from a clean folder
rm -rf build/flow
mkdir -p build/flow

# Run the flow from synthesis to fill
echo "# flow on $NUM_CORES cores, log in build/flow/flow.log"
start=$SECONDS
if ! "${orfs[@]}" 2>&1 | tee build/flow/flow.log \
    | awk '/^Running .*, stage / { print "# stage " $NF; fflush() }'; then
  tail -20 build/flow/flow.log >&2
  exit 1
fi
echo "# flow done in $((SECONDS - start)) s"

# Look up the flow's folders
lookup() {
  local value
  value=$("${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
  [[ -n "$value" ]] || { echo "the flow gives no $1" >&2; return 1; }
  echo "$value"
}
FLOW_RESULTS=$(lookup RESULTS_DIR)
FLOW_REPORTS=$(lookup REPORTS_DIR)
flow_logs=$(lookup LOG_DIR)
export FLOW_RESULTS FLOW_REPORTS FLOW_SDC=flow/constraint.sdc

# Count the router's DRC markers
# An empty report is a clean route, so the log's last count must agree with it.
drc_report=$FLOW_REPORTS/5_route_drc.rpt
route_log=$flow_logs/5_2_route.log
[[ -f $drc_report && -f $route_log ]]
drc=$(grep -c '^violation type' "$drc_report" || true)
drc_log=$(grep 'DRT-0199' "$route_log" | tail -1 | sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p')
if [[ "$drc" != "$drc_log" ]]; then
  echo "router report has $drc markers, its log says '$drc_log'" >&2
  exit 1
fi
echo "# routed DRC markers: $drc"

# Check antennas on the final database
openroad -exit -no_init flow/antennas.tcl > build/flow/antennas.log 2>&1
antenna=$(sed -n 's/^antenna nets: \([0-9][0-9]*\)$/\1/p' build/flow/antennas.log)
[[ -n "$antenna" ]]
echo "# antenna nets: $antenna"
echo "violations = $((drc + antenna))"

# Time each corner with its own Liberty
for corner in slow fast; do
  FLOW_LIBS=$(lookup "${corner^^}_LIB_FILES")
  log=build/flow/sta_$corner.log
  FLOW_CORNER=$corner FLOW_LIBS=$FLOW_LIBS openroad -exit -no_init flow/sta.tcl > "$log" 2>&1
  grep '^# ' "$log"
  for check in setup hold; do
    grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log"
  done
done

# Count the flops of the search state
# The state register carries fsm_encoding "none", so synthesis must keep its three bits as they are.
state_flops=$(grep -cE '^ *sg13g2_(s?df|dl[hl])[a-z0-9_]* \\state\[[0-9]+\]' "$FLOW_RESULTS/1_2_yosys.v" || true)
if [[ "$state_flops" != 3 ]]; then
  echo "the synthesized netlist holds '$state_flops' flops of state, not 3" >&2
  exit 1
fi
echo "state_flops = $state_flops"

# Report power in operation at typ and in power-down at the slow and fast Liberty
# The kit has no Liberty at ff, 1.32 V, 85 C, the corner of the idle-current row, so
# scripts/logic_power.py bounds the logic there from the slow report.
reports=()
for corner in typ slow fast; do
  activity=powerdown
  [[ $corner == typ ]] && activity=operation
  FLOW_LIBS=$(lookup "${corner^^}_LIB_FILES")
  report=build/flow/power_$corner.rpt
  log=build/flow/power_$corner.log
  if ! FLOW_ACTIVITY=$activity FLOW_LIBS=$FLOW_LIBS FLOW_POWER_REPORT=$report \
      openroad -exit -no_init flow/power.tcl > "$log" 2>&1; then
    tail -20 "$log" >&2
    exit 1
  fi
  grep '^# ' "$log"
  reports+=("$report")
done

# Hold spice/logic_supply.sp to this run's reports
if [[ $# -eq 1 ]]; then
  python3 scripts/logic_power.py write "${reports[@]}" spice/logic_supply.sp
else
  python3 scripts/logic_power.py check "${reports[@]}" spice/logic_supply.sp
fi
