#!/bin/sh
# ==========================================================================================
# run_flow.sh
# Counter through the stock flow, then its figures
# ==========================================================================================

set -u
cd "$(dirname "$0")/.." || exit 1

root=$(pwd)
work=$root/build/flow
config=$root/flow/config.mk

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "no stock flow at FLOW_HOME"

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

variable() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# =========================== flow =========================================================
rm -rf "$work"
mkdir -p "$work"
if ! orfs > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    fail "the flow failed, see build/flow/flow.log"
fi

results=$(variable RESULTS_DIR)
reports=$(variable REPORTS_DIR)
logs=$(variable LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    test -s "$file" || fail "the flow left no $file"
done

# =========================== final timing =================================================
timing=""
for corner in $(variable CORNERS); do
    upper=$(echo "$corner" | tr a-z A-Z)
    liberty=$(variable "${upper}_LIB_FILES")
    test -f "$liberty" || fail "no Liberty file for corner $corner"
    log=$work/final_sta_$corner.log
    if ! FLOW_RESULTS="$results" FLOW_CORNER="$corner" FLOW_LIBERTY="$liberty" \
            FLOW_SDC="$root/flow/constraint.sdc" \
            openroad -no_init -exit "$root/flow/final_sta.tcl" > "$log" 2>&1; then
        tail -20 "$log" >&2
        fail "final timing at $corner failed"
    fi
    timing="$timing $corner=$log"
done
test -n "$timing" || fail "the flow names no corner"

# =========================== figures ======================================================
# shellcheck disable=SC2086
python3 "$root/flow/figures.py" --timing $timing \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
