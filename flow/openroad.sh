#!/usr/bin/env bash
# ============================================================================
# openroad.sh  pfm_ctrl through the stock ORFS flow, slow and fast
# ============================================================================
# bash flow/openroad.sh [WORK]
#     the whole flow in WORK (default $SIGNOFF_DIR, else build/flow), then
#     the figures on stdout as "name = value"
# bash flow/openroad.sh --figures SLOW FAST DRC_REPORT ROUTE_LOG
#     the figures alone, from the two corners' reports and the router's files
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
threads=2

fail() { echo "openroad.sh: $*" >&2; exit 1; }

number='^-?[0-9]+(\.[0-9]+)?$'

# one "name = number" line of a report, exactly once
value() {
    local file=$1 name=$2 found
    [ -s "$file" ] || fail "missing report $file"
    found=$(awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 {print $3}' "$file")
    [ "$(printf '%s\n' "$found" | grep -c .)" -eq 1 ] || fail "$name not found once in $file"
    [[ $found =~ $number ]] || fail "$name is not a number in $file: $found"
    printf '%s\n' "$found"
}

# violations left by the detailed router: three-line records in its report,
# whose count must equal the router's last count in its log
drc_count() {
    local report=$1 log=$2 records logged
    [ -f "$report" ] || fail "missing router report $report"
    [ -s "$log" ] || fail "missing router log $log"
    grep -q 'Complete detail routing' "$log" || fail "detailed routing did not complete"
    records=$(awk '
        /^[ \t]*$/ { next }
        { line = (n % 3) }
        line == 0 && !/^[ \t]*violation type: / { bad = 1 }
        line == 1 && !/^[ \t]*srcs: / { bad = 1 }
        line == 2 && !/^[ \t]*bbox = \( .* \) - \( .* \) on Layer / { bad = 1 }
        { n++ }
        END { if (bad || n % 3) print "garbled"; else print n / 3 }' "$report")
    [[ $records =~ ^[0-9]+$ ]] || fail "garbled router report $report"
    logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$log" | tail -1)
    [[ $logged =~ ^[0-9]+$ ]] || fail "no violation count in $log"
    [ "$records" -eq "$logged" ] || fail "router report has $records violations, its log $logged"
    printf '%s\n' "$records"
}

# the seven figures, printed only once all of them are read
figures() {
    local slow=$1 fast=$2 report=$3 log=$4
    local drc antenna_slow antenna_fast lines corner file figure
    drc=$(drc_count "$report" "$log")
    antenna_slow=$(value "$slow" antenna_violations)
    antenna_fast=$(value "$fast" antenna_violations)
    [[ $antenna_slow =~ ^[0-9]+$ && $antenna_slow == "$antenna_fast" ]] \
        || fail "antenna counts differ or are not counts: $antenna_slow, $antenna_fast"
    lines="route_violations = $((drc + antenna_slow))"
    for corner in slow fast; do
        file=$slow; [ $corner = fast ] && file=$fast
        for figure in setup_slack hold_slack; do
            lines+=$'\n'"${figure}_${corner}_ns = $(value "$file" ${figure}_ns)"
        done
    done
    for corner in slow fast; do
        file=$slow; [ $corner = fast ] && file=$fast
        lines+=$'\n'"handover_delay_${corner}_ns = $(value "$file" handover_delay_ns)"
    done
    printf '%s\n' "$lines"
}

if [ "${1:-}" = "--figures" ]; then
    [ $# -eq 5 ] || fail "usage: --figures SLOW FAST DRC_REPORT ROUTE_LOG"
    figures "$2" "$3" "$4" "$5"
    exit 0
fi

# tools and kit
for tool in make openroad yosys klayout; do
    command -v $tool > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A under PDK_ROOT"

# work folder; ORFS writes only under WORK_HOME there
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/orfs"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs"
      PROJECT_ROOT="$root" NUM_CORES=$threads)
setting() { (cd "$work" && "${orfs[@]}" -s "print-$1") | sed -n "s/^$1: //p"; }

# synthesis to finish
(cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; fail "flow failed; see $work/flow.log"; }

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "flow left no $file"
done

# each corner's Liberty alone
for corner in slow fast; do
    upper=$(echo $corner | tr a-z A-Z)
    liberty=$(setting ${upper}_LIB_FILES)
    [ -s "$liberty" ] || fail "no $corner Liberty: $liberty"
    RESULTS=$results LIBERTY=$liberty SDC=$root/flow/pfm_ctrl.sdc \
    REPORT=$work/paths_$corner.rpt \
        openroad -no_init -threads 1 -exit "$root/flow/report.tcl" \
        > "$work/figures_$corner.txt" 2>&1 \
        || { tail -20 "$work/figures_$corner.txt" >&2; fail "$corner report failed"; }
done

# picture of the routed block, when OpenROAD's GUI made one
if [ -s "$reports/final_routing.webp.png" ]; then
    cp "$reports/final_routing.webp.png" "$work/pfm_ctrl_routed.png"
else
    echo "openroad.sh: note: the flow made no routing picture" >&2
fi

figures "$work/figures_slow.txt" "$work/figures_fast.txt" \
    "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
