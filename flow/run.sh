#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   pwm_ctrl through the stock OpenROAD flow
# ------------------------------------------------------------------

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root" || exit 1

flow_home=${FLOW_HOME:-/opt/orfs/flow}
# signoff starts this bench once for each analog corner, so every run has
# a work folder of its own
work=${SIGNOFF_DIR:-$root/build}/flow
logs=$work/flow_logs
config=$root/flow/config.mk

results=$work/results/ihp-sg13g2/pwm_ctrl/base
reports=$work/reports/ihp-sg13g2/pwm_ctrl/base
flow_logs=$work/logs/ihp-sg13g2/pwm_ctrl/base

fail() {
    echo "flow failed: $1" >&2
    [ -d "$flow_logs" ] && cp -r "$flow_logs" "$logs/orfs" 2>/dev/null
    exit 1
}

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

# Every run starts clean, because the stock flow does not rebuild after a
# change to the SDC or to this folder's scripts.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$logs"
mkdir -p "$work" "$logs"

# one core, since the runs of all corners go at once
orfs() {
    make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$config" \
        FLOW_HOME="$flow_home" WORK_HOME="$work" NUM_CORES=1 "$@"
}

start=$(date +%s)
orfs finish > "$logs/flow.log" 2>&1 || fail "make finish, see $logs/flow.log"

# The kit's DRC deck on the final GDS, one thread. Its global density rules
# are switched off, because a 140 um block without fill cannot meet them and
# the fill of the chip that holds the block is judged at chip level.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 \
    -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$logs/drc.log" 2>&1 \
    || fail "KLayout DRC, see $logs/drc.log"
echo "flow and DRC took $(( $(date +%s) - start )) s" >> "$logs/flow.log"
cp -r "$flow_logs" "$logs/orfs"
cp -r "$reports" "$logs/reports"

# ------------------------------------------------------------------
# DRC counts
# ------------------------------------------------------------------

route_log=$flow_logs/5_2_route.log
route=$(grep -oE 'Number of violations = [0-9]+' "$route_log" 2>/dev/null | tail -1 | grep -oE '[0-9]+$')
[ -n "$route" ] || fail "no violation count in $route_log"

antenna=$(grep -oE 'Found [0-9]+ net violations' "$route_log" 2>/dev/null | tail -1 | grep -oE '[0-9]+')
[ -n "$antenna" ] || fail "no antenna count in $route_log"

[ -s "$reports/6_drc.lyrdb" ] && grep -q '</report-database>' "$reports/6_drc.lyrdb" \
    || fail "no complete KLayout DRC report in $reports/6_drc.lyrdb"
layout=$(grep -c '<item>' "$reports/6_drc.lyrdb")

{
    echo "detailed routing  $route"
    echo "antenna nets      $antenna"
    echo "KLayout DRC       $layout"
} > "$logs/violations.txt"

# ------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------

# One session a corner, so neither corner's delays leak into the other.
# Both read the flow's one extraction.
platform=$flow_home/platforms/ihp-sg13g2/lib
declare -A liberty=(
    [slow]=$platform/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib
)

worst=
for corner in slow fast; do
    STA_LIBERTY=${liberty[$corner]} STA_DATABASE=$results/6_final.odb \
    STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$logs/sta_$corner.log" 2>&1 \
        || fail "STA at $corner, see $logs/sta_$corner.log"
    for check in setup hold; do
        slack=$(awk -v key="worst_${check}_ns" '$1 == key { print $2 }' "$logs/sta_$corner.log")
        [ -n "$slack" ] || fail "no $check slack in $logs/sta_$corner.log"
        if [ -z "$worst" ] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
            worst=$slack
        fi
    done
done

echo "violations = $(( route + antenna + layout ))"
echo "slack_ns = $worst"
