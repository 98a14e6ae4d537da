#!/bin/sh
# Stock-flow figures of the trim controller at the slow and fast corners
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-${1:-}}
[ -n "$dir" ] || { echo "usage: sh benches/flow.sh RUN_DIR (or set SIGNOFF_DIR)" >&2; exit 2; }
work=$dir/flow
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/trim_ctrl/base
logs=$work/logs/ihp-sg13g2/trim_ctrl/base

fail() {
  echo "flow bench: $*" >&2
  exit 1
}

number() {
  printf '%s\n' "$1" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$'
}

# Stock flow
sh "$root/flow/run.sh" "$work" >&2 || fail "flow/run.sh failed"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || fail "missing $file"
done

# Routing DRC after the router's last iteration
drc=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
print(value if isinstance(value, int) else "")
' "$logs/5_2_route.json") || fail "cannot read $logs/5_2_route.json"
number "$drc" || fail "no routing DRC count in $logs/5_2_route.json"

# Timing and antennas on the final database, one corner per session
# Each session loads one Liberty only, so a generated clock cannot mix the corners' latencies.
cat > "$work/final_check.tcl" <<'TCL'
read_liberty $::env(CHECK_LIB)
read_db $::env(CHECK_RESULTS)/6_final.odb
read_sdc $::env(CHECK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CHECK_RESULTS)/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
TCL

setup=
hold=
antenna=
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/final_check_$corner.log
  CHECK_LIB=$liberty CHECK_RESULTS=$results CHECK_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$work/final_check.tcl" > "$log" 2>&1 \
    || fail "openroad failed at the $corner corner, see $log"
  grep -q '^\[ERROR' "$log" && fail "errors at the $corner corner, see $log"

  corner_setup=$(awk '/^worst slack max/ {print $4}' "$log")
  corner_hold=$(awk '/^worst slack min/ {print $4}' "$log")
  corner_antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$log")
  number "$corner_setup" || fail "no setup slack at the $corner corner, see $log"
  number "$corner_hold" || fail "no hold slack at the $corner corner, see $log"
  number "$corner_antenna" || fail "no antenna count at the $corner corner, see $log"
  echo "$corner: setup $corner_setup ns, hold $corner_hold ns, antenna nets $corner_antenna" >&2

  setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN {print (b < a) ? b : a}')
  hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN {print (b < a) ? b : a}')
  antenna=$corner_antenna
done

# Figures, read by signoff as flow.NAME
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
