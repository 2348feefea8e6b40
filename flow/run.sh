#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh
# Places and routes the sequencer, then reports violations and slack
# ----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/lna_seq/base
logs=$orfs/logs/ihp-sg13g2/lna_seq/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Flow
rm -rf "$orfs"
mkdir -p "$orfs"
start=$SECONDS
if ! (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$orfs" NUM_CORES=2 finish > "$work/flow.log" 2>&1); then
    tail -n 40 "$work/flow.log"
    echo "error: the flow failed, see $work/flow.log"
    exit 1
fi
echo "flow took $((SECONDS - start)) s"

for file in 6_final.v 6_final.spef 6_final.sdc; do
    [ -s "$results/$file" ] || { echo "error: the flow wrote no $file"; exit 1; }
done
grep -q '^set_timing_derate -late' "$results/6_final.sdc" \
    || { echo "error: 6_final.sdc has lost the derate"; exit 1; }

# Violations after detailed routing, design rules and antennas
metrics=$logs/5_2_route.json
drc=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$metrics" | tail -n 1 | grep -oE '[0-9]+$') \
    || { echo "error: no design rule count in $metrics"; exit 1; }
antenna=$(grep -oE '"detailedroute__antenna__violating__nets": *[0-9]+' "$metrics" | tail -n 1 | grep -oE '[0-9]+$') \
    || { echo "error: no antenna count in $metrics"; exit 1; }
echo "route_violations = $((drc + antenna))"

# Slack, one corner's Liberty at a time
status=0
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$work/sta_$corner.log
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
        sta -no_init -no_splash -exit "$flow_dir/slack.tcl" > "$log" 2>&1 || status=1
    for check in setup hold; do
        line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9.]+$" "$log") \
            || { echo "error: no $check slack at the $corner corner, see $log"; status=1; continue; }
        echo "$line"
    done
done
exit $status
