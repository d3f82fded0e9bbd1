#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/chathresh_dec/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# STOCK FLOW
# Every run starts from an empty folder, so that no stale result is read.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING AT EACH CORNER
# A failed run's report is moved aside, so that no figure is read from it.
status=0
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
    name=${corner%%:*}
    FLOW_CORNER=$name FLOW_LIBERTY=$libs/${corner#*:}.lib FLOW_RESULTS=$results \
        openroad -exit -no_init -threads 1 flow/timing.tcl > "$work/timing_$name.rpt" 2>&1 || {
        mv "$work/timing_$name.rpt" "$work/timing_$name.failed"
        echo "flow: timing at $name failed, see $work/timing_$name.failed" >&2
        status=1
    }
done

# FIGURES
python3 -m chathresh.flow --corner slow "$work/timing_slow.rpt" --corner fast "$work/timing_fast.rpt" \
    --route "$work/logs/ihp-sg13g2/chathresh_dec/base/5_2_route.log" || status=1
exit $status
