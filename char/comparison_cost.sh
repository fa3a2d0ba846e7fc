#!/usr/bin/env bash
# CPU seconds of one comparison (alterparam, reset and a 30 ns transient) on a
# netlist: two runs, with none and with COUNT comparisons, so that the model
# load and the operating point drop out of the difference. A third argument
# names the work folder.
set -euo pipefail
if [ $# -lt 1 ] || [ ! -f "$1" ]; then
    echo "comparison_cost: no netlist file ${1:-given}" >&2
    exit 1
fi
netlist=$(realpath "$1")
count=${2:-10}
case "$count" in
    ''|*[!0-9]*|0) echo "comparison_cost: count $count is not a whole number of at least 1" >&2; exit 1 ;;
esac
work=${3:-build/char/comparison_cost}
mkdir -p "$work"

cpu() {
    sed -e "s|@MODELS@|$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" \
        -e "s|@NETLIST@|$netlist|" -e "s|@COUNT@|$1|" char/comparison_cost.sp.in > "$work/deck_$1.sp"
    if ! /usr/bin/time -f "%U %S" -o "$work/time_$1.txt" ngspice -b "$work/deck_$1.sp" > "$work/run_$1.txt" 2>&1 \
        || grep -q -i -E "error|aborted" "$work/run_$1.txt"; then
        echo "comparison_cost: ngspice failed, see $work/run_$1.txt" >&2
        exit 1
    fi
    awk '{ print $1 + $2 }' "$work/time_$1.txt"
}

load=$(cpu 0)
total=$(cpu "$count")
awk -v load="$load" -v total="$total" -v count="$count" 'BEGIN {
    printf "model_load_s = %.2f\ncomparison_s = %.3f\n", load, (total - load) / count }'
