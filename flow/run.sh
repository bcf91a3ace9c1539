#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Choose the work folder
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
times=$work/flow_time.txt

# Clear this design's earlier run, so that make redoes every step
for part in logs objects reports results; do
    rm -rf "$work/$part/sky130hd/seq"
done
rm -f "$log" "$times"
echo "flow: working in $work, log in $log"

# Run one flow target, timed
run_step() {
    echo "flow: $1"
    if ! /usr/bin/time -f "%e %U %S" -a -o "$times" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$2" >> "$log" 2>&1; then
        echo "flow: error: $1 (make $2) failed; the end of $log:" >&2
        tail -n 30 "$log" >&2
        exit 1
    fi
}

run_step synthesis synth
run_step floorplan floorplan
run_step placement place
run_step "clock tree" cts
run_step routing route
run_step "final report" finish

# Report the flow's wall and CPU time
awk '{ wall += $1; cpu += $2 + $3 } END { printf "flow: took %.0f s wall, %.0f s CPU\n", wall, cpu }' "$times"
echo "flow: area_um2 is the core area; cell_area_um2 is the standard cells' without fill"

python3 "$root/flow/flow_report.py" "$work/logs/sky130hd/seq/base" "$work/reports/sky130hd/seq/base"
