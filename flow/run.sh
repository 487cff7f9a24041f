#!/bin/bash
set -euo pipefail

# FOLDERS
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$out/work
logs=$work/logs/sky130hd/fs_seq/base

rm -rf "$work"
mkdir -p "$work"
touch "$work/start.stamp"

# STOCK FLOW
# make runs in the work folder, so files that a tool leaves in its current folder stay out of FLOW_HOME.
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" finish > flow.log 2>&1); then
    tail -n 20 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# FLOW_HOME UNCHANGED
changed=$(find "$FLOW_HOME" -newer "$work/start.stamp" -print -quit)
if [ -n "$changed" ]; then
    echo "flow: the run changed $changed" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/reports.py" "$logs"
