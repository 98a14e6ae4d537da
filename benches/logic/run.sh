#!/bin/sh
# Icarus benches of trim_ctrl. Usage: run.sh [DIR] [bench|reset], both by default, into DIR or $SIGNOFF_DIR.

set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
which=${2:-all}

if [ -z "$out" ]; then
    echo "run.sh: give a build folder or set SIGNOFF_DIR" >&2
    exit 2
fi
case $which in
    all|bench|reset) ;;
    *) echo "run.sh: unknown selection $which, use bench or reset" >&2; exit 2 ;;
esac

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

# The bench reads its case files from tests/cases/ relative to the project root.
if [ "$which" != reset ]; then
    iverilog -g2012 -Wall -s logic_bench -o "$out/logic_bench.vvp" \
        rtl/trim_ctrl.sv model/rodeye_pair_model.sv benches/logic/logic_bench.sv
    vvp -n "$out/logic_bench.vvp" +model_params=tests/cases/logic_nominal.params
fi

if [ "$which" != bench ]; then
    iverilog -g2012 -Wall -s reset_test -o "$out/reset_test.vvp" \
        rtl/trim_ctrl.sv benches/logic/reset_test.sv
    vvp -n "$out/reset_test.vvp"
fi
