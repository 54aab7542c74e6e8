#!/usr/bin/env bash
# mr_ctrl through the stock OpenROAD flow on sky130hd
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log

# ORFS takes a finished stage as up to date even when the settings have
# changed, so every run starts without the last one's output.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ORFS reads settings.mk from the folder that make starts in, so it starts
# in the work folder and never in $FLOW_HOME.
TIMEFORMAT='%R %U %S'
status=0
{ time make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$log" 2>&1 || status=$?; } 2> "$work/time.txt"
if [ "$status" -ne 0 ]; then
    tail -n 30 "$log" >&2
    echo "flow: ORFS stopped with status $status, see $log" >&2
    exit 1
fi

read -r wall user kernel < "$work/time.txt"
awk -v wall="$wall" -v user="$user" -v kernel="$kernel" \
    'BEGIN { printf "flow: wall %.0f s, cpu %.0f s\n", wall, user + kernel }' >&2

python3 "$root/flow/figures.py" "$work"
