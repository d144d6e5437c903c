#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  stock ORFS flow of tolnar_seq and its routed timing
# ------------------------------------------------------------------
set -euo pipefail
if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR"
    out=$(cd "$SIGNOFF_DIR" && pwd)
fi
cd "$(dirname "$0")/.."
root=$PWD
out=${out:-$root/build/flow}
mkdir -p "$out"

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$out/results/ihp-sg13g2/tolnar_seq/base
reports=$out/reports/ihp-sg13g2/tolnar_seq/base
logs=$out/logs/ihp-sg13g2/tolnar_seq/base

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------
# Every run starts clean, so no stale result can stand in for this one.
rm -rf "$out/results" "$out/reports" "$out/logs" "$out/objects"
start=$(date +%s)
(
    cd "$out"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" FLOW_HOME="$FLOW_HOME" finish
) > "$out/flow.log" 2>&1 || { tail -40 "$out/flow.log"; echo "the flow failed"; exit 1; }
echo "flow wall time: $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.spef 1_2_yosys.v; do
    test -s "$results/$file" || { echo "the flow left no $file"; exit 1; }
done

# ------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------
declare -A corner_lib=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
setup=""
hold=""
for corner in slow fast; do
    TOLNAR_RESULTS=$results TOLNAR_LIBERTY=$liberty/${corner_lib[$corner]} \
    TOLNAR_SDC=$root/flow/constraint.sdc TOLNAR_CORNER=$corner \
        openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 \
        || { tail -20 "$out/timing_$corner.log"; echo "timing at $corner failed"; exit 1; }

    line=$(grep -E "^corner $corner: endpoints [0-9]+ setup_slack_ns -?[0-9.]+ hold_slack_ns -?[0-9.]+$" \
        "$out/timing_$corner.log" || true)
    test -n "$line" || { echo "no slack line in timing_$corner.log"; exit 1; }
    echo "$line"
    read -r endpoints corner_setup corner_hold <<< "$(echo "$line" | awk '{print $4, $6, $8}')"
    test "$endpoints" -gt 0 || { echo "no timed endpoint at $corner"; exit 1; }
    if [ -z "$setup" ] || awk "BEGIN { exit !($corner_setup < $setup) }"; then setup=$corner_setup; fi
    if [ -z "$hold" ] || awk "BEGIN { exit !($corner_hold < $hold) }"; then hold=$corner_hold; fi
done

# ------------------------------------------------------------------
# Routing and size
# ------------------------------------------------------------------
# The detailed router logs its violations after each pass. The last count
# is the one left in the database.
violations=$(grep -E '\[INFO DRT-0199\] +Number of violations = [0-9]+' "$logs/5_2_route.log" \
    | tail -1 | sed -E 's/.*= ([0-9]+).*/\1/' || true)
test -n "$violations" || { echo "no violation count in 5_2_route.log"; exit 1; }
drc_entries=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
test "$drc_entries" = "$violations" \
    || { echo "5_route_drc.rpt lists $drc_entries violations, the log $violations"; exit 1; }

synthesised=$(grep -E '^ +[0-9]+ +[0-9.E+]+ +cells$' "$reports/synth_stat.txt" | awk '{print $1}' || true)
echo "synthesised cells: ${synthesised:-not found}"
grep -h 'cells besides fill' "$out/timing_slow.log" || true

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
