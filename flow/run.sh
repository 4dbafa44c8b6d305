#!/bin/sh
# kw_cal through the ORFS flow (ihp-sg13g2) in build/flow; prints setup_slack_ns, hold_slack_ns and violations
set -eu
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow/run.sh: FLOW_HOME does not hold the ORFS flow" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export KW_ROOT="$root"
export NUM_CORES=2

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed (build/flow/flow.log)" >&2
  exit 1
fi

# worst slack of each timing corner on the routed, extracted block
rm -f "$work/slack.txt"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" run \
  RUN_SCRIPT="$root/flow/slack.tcl" KW_SLACK_FILE="$work/slack.txt" > "$work/slack.log" 2>&1 || {
  tail -n 20 "$work/slack.log" >&2
  echo "flow/run.sh: the slack report failed (build/flow/slack.log)" >&2
  exit 1
}
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"

cd "$root"
python3 -m meas.flow "$work"
