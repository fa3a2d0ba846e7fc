#!/usr/bin/env bash
# CPU seconds of one comparison on a netlist, one clock period of a transient
# as the offset bench runs it: three runs, with none, COUNT and twice COUNT
# comparisons, so that the model load, the operating point and the settling
# period drop out of the difference. A third argument names the work folder.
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

# The tt section's own lines stand in for a .lib line, which costs ngspice
# seconds of CPU on the kit's library and would count in the model load
models="$work/models_tt.spice"
if ! "${PYTHON:-python3}" -m crivo.spice tt > "$models"; then
    echo "comparison_cost: no model lines of section tt" >&2
    exit 1
fi

cpu() {
    sed -e "/^@MODELS@\$/r $models" -e "/^@MODELS@\$/d" \
        -e "s|@NETLIST@|$netlist|" -e "s|@COUNT@|$1|" char/comparison_cost.sp.in > "$work/deck_$1.sp"
    if ! /usr/bin/time -f "%U %S" -o "$work/time_$1.txt" ngspice -b "$work/deck_$1.sp" > "$work/run_$1.txt" 2>&1 \
        || grep -q -i -E "error|aborted" "$work/run_$1.txt"; then
        echo "comparison_cost: ngspice failed, see $work/run_$1.txt" >&2
        exit 1
    fi
    awk '{ print $1 + $2 }' "$work/time_$1.txt"
}

load=$(cpu 0)
single=$(cpu "$count")
double=$(cpu $((2 * count)))
awk -v load="$load" -v single="$single" -v double="$double" -v count="$count" 'BEGIN {
    printf "model_load_s = %.2f\ncomparison_s = %.3f\n", load, (double - single) / count }'
