#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk

# FRESH WORK FOLDER
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc can hang under a long TMPDIR.
export TMPDIR=/tmp
# Detailed routing takes most of the flow's time, and four threads let it end with the rest of a sign-off run.
make_flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=4)

# FLOW
if ! /usr/bin/time -f "%e %U %S" -o flow_time.txt "${make_flow[@]}" > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
read -r wall user system < flow_time.txt
echo "flow time: ${wall} s wall, $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s CPU"

# FINAL FIGURES
flow_variable() {
    "${make_flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
if ! RESULTS_DIR=$(flow_variable RESULTS_DIR) REPORTS_DIR=$(flow_variable REPORTS_DIR) \
    SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES) FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES) \
    SDC_FILE=$(flow_variable SDC_FILE) \
    openroad -no_init -no_splash -threads 4 -exit "$root/flow/report.tcl" > report.log 2>&1; then
    tail -n 20 report.log
    echo "final report failed, see $work/report.log" >&2
    exit 1
fi
grep '^corner ' report.log

# Every figure must be read exactly once, as a number.
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
for figure in route_violations setup_slack_ns hold_slack_ns cells area_um2 power_mw code_skew_ns; do
    lines=$(grep -E "^$figure = $number\$" report.log || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "figure $figure could not be read from $work/report.log" >&2
        exit 1
    fi
    echo "$lines"
done
echo "power_mw is the slow corner's power at 150 MHz with the default switching activity"
echo "code_skew_ns is the worst spread of the coarse and fine output arrivals at slow and fast"
