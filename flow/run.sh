#!/bin/bash
set -euo pipefail

# BUILD
# PAIRS=1 runs the sixteen-fuse sequencer, whose select port is 16 bits wide.
pairs=${PAIRS:-0}
case $pairs in
    0) nickname=fs_seq; selects=8; default_out=build/flow ;;
    1) nickname=fs_seq_pairs; selects=16; default_out=build/flow_pairs ;;
    *) echo "flow: PAIRS is $pairs, not 0 or 1" >&2; exit 1 ;;
esac

# FOLDERS
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/$default_out}")
work=$out/work
logs=$work/logs/sky130hd/$nickname/base
results=$work/results/sky130hd/$nickname/base

rm -rf "$work"
mkdir -p "$work"
touch "$work/start.stamp"

# STOCK FLOW
# make runs in the work folder, so files that a tool leaves in its current folder stay out of FLOW_HOME.
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" PAIRS="$pairs" finish > flow.log 2>&1); then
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

# BUILD ROUTED
# A top parameter that missed would leave an eight-fuse netlist, so the routed select port is checked.
if ! grep -Eq "^\s*output \[$((selects - 1)):0\] s;" "$results/6_final.v"; then
    echo "flow: $results/6_final.v has no $selects-bit select port s" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/reports.py" "$logs"
