#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 kit}"

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
TIMEFORMAT='%U %S'
if ! { time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; } 2> "$work/cpu_seconds.txt"; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
awk '{ printf "flow CPU %.1f minutes\n", ($1 + $2) / 60 }' "$work/cpu_seconds.txt" >&2

# FIGURES
exec python3 "$root/flow/flow_report.py" "$work"
