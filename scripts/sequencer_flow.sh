#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer_flow.sh  routed sequencer through the stock flow
# ----------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/sequencer/config.mk
run_dir=${SIGNOFF_DIR:-$root/build/flow}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2

# Flow and kit
[[ -n ${FLOW_HOME:-} ]]                 || fail "FLOW_HOME is not set"
[[ -f $FLOW_HOME/Makefile ]]            || fail "no flow Makefile in $FLOW_HOME"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[[ -d $platform ]]                      || fail "no ihp-sg13g2 platform in $FLOW_HOME"
[[ -d $kit ]]                           || fail "no ihp-sg13g2 kit at $kit"
for lib in sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib; do
    [[ -f $platform/lib/$lib ]]         || fail "no Liberty $lib in $platform/lib"
done
for tool in yosys openroad klayout python3; do
    command -v "$tool" > /dev/null      || fail "$tool is not on PATH"
done

# Fresh run folder
# Stale results would let make skip stages, so every run starts empty.
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
for area in logs objects reports results; do
    rm -rf "${run_dir:?}/$area/ihp-sg13g2/sequencer"
done

# Flow
log=$run_dir/flow.log
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$run_dir" NUM_CORES=4 > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "flow failed, see $log"
fi
seconds=$(( $(date +%s) - start ))

# Figures
python3 "$root/scripts/flow_report.py" \
    --slack "$run_dir/reports/ihp-sg13g2/sequencer/base/6_corner_slack.rpt" \
    --route "$run_dir/logs/ihp-sg13g2/sequencer/base/5_2_route.json" \
    || fail "no figures from the flow reports"
echo "flow_seconds = $seconds"
