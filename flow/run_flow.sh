#!/bin/bash
# Clock generator flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
export DIGSIEVE_ROOT=$root
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Run synthesis to the final report
# Its files stay in the run folder: the stock flow's own tree is read only.
echo "flow: synthesis, placement, clock tree and routing in $work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
flow_make() {
  /usr/bin/time -a -o "$work/cpu.txt" -f "%U %S" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 "$@" >> "$work/flow.log" 2>&1
}
rm -f "$work/cpu.txt" "$work/flow.log"
if ! flow_make; then
  tail -30 "$work/flow.log"
  echo "flow: the stock flow failed, log in $work/flow.log"
  exit 1
fi

# Time the routed block at each corner
echo "flow: slack, checks and phase arrivals of the routed block"
results=$work/results/sky130hd/clkgen/base
export FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/phase_report.rpt
/usr/bin/time -a -o "$work/cpu.txt" -f "%U %S" \
  openroad -no_init -threads 1 -exit "$root/flow/phase_report.tcl" \
  > "$work/phase_report.log" 2>&1 || {
    tail -30 "$work/phase_report.log"
    echo "flow: the timing report failed"
    exit 1
  }

# Print the figures
python3 "$root/flow/flow_post.py" "$work"
