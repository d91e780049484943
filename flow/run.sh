#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail
shopt -s inherit_errexit

if [[ ! -f flow/config.mk || -z "${FLOW_HOME:-}" ]]; then
  echo "flow/run.sh runs from the project root with FLOW_HOME set" >&2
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
