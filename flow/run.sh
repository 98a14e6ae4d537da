#!/bin/sh
# Usage: flow/run.sh [WORK], default build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# Fresh start
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Routing tracks on the cells' grid
# The platform's own tracks miss the 0.48 um site width and the 3.78 um row height.
cat > "$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

# Stock flow
start=$(date +%s)
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
  }
echo "flow finished in $(( $(date +%s) - start )) s, log in $work/flow.log"
