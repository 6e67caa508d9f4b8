#!/usr/bin/env bash
# sca_ctrl through the stock OpenROAD flow (ORFS, platform ihp-sg13g2), synthesis to routing, in
# build/flow/. Prints three figures: routing violations and the worst slack at each corner.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of ORFS}"
NUM_CORES=${NUM_CORES:-2}

rm -rf "$WORK"
mkdir -p "$WORK"
# a short TMPDIR: abc can hang on a long one
TMPDIR=$(mktemp -d /tmp/scaf.XXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

RESULTS=$WORK/results/ihp-sg13g2/sca_ctrl/base
REPORTS=$WORK/reports/ihp-sg13g2/sca_ctrl/base
LOGS=$WORK/logs/ihp-sg13g2/sca_ctrl/base

fail() { echo "flow: $*" >&2; exit 1; }

# the flow, from the work folder so that nothing lands in the sources or in FLOW_HOME
start=$(date +%s.%N)
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" finish) > "$WORK/flow.log" 2>&1; then
  tail -30 "$WORK/flow.log" >&2
  fail "the flow stopped (build/flow/flow.log)"
fi
wall=$(echo "$(date +%s.%N) - $start" | bc)
# user and system time of every finished child, in clock ticks
read -r cu cs < <(awk '{print $16, $17}' /proc/$$/stat)
tick=$(getconf CLK_TCK)
cpu=$(echo "($cu + $cs) / $tick" | bc -l)
printf 'run time: wall %.0f s, CPU %.0f s (user and system, %s threads for OpenROAD)\n' \
  "$wall" "$cpu" "$NUM_CORES"

for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$RESULTS/$f" ] || fail "no $f"
done

# one figure from the flow's own metrics of a step; a missing key stops the script
metric() {
  python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' \
    "$LOGS/$1.json" "$2" 2>/dev/null || fail "no $2 in $1.json"
}

cells=$(metric 6_report finish__design__instance__count__stdcell)
cell_area=$(metric 6_report finish__design__instance__area__stdcell)
core=$(metric 6_report finish__design__core__area)
die=$(metric 6_report finish__design__die__area)
fill=$(metric 6_report finish__design__instance__count__class:fill_cell)
printf 'cells: %s (and %s fillers), %.0f um2; core %.0f um2, die %.0f um2\n' \
  "$cells" "$fill" "$cell_area" "$core" "$die"

# detailed-route DRC violations after the router's last iteration, and nets that break the
# antenna rule in the check after detailed routing
drc=$(metric 5_2_route detailedroute__route__drc_errors)
ant=$(metric 5_2_route detailedroute__antenna__violating__nets)
echo "detailed-route DRC violations: $drc; antenna violations (nets): $ant"

# worst slack, one corner loaded at a time, from the committed SDC (5 % derate) and the flow's SPEF
slack() {
  local corner=$1 lib=$2 out
  out=$(cd "$WORK" && LIB="$lib" ODB="$RESULTS/6_final.odb" SPEF="$RESULTS/6_final.spef" \
        SDC="$ROOT/flow/constraint.sdc" openroad -no_init -no_splash -exit -threads 1 \
        "$ROOT/flow/slack.tcl" 2>&1 | tee "$WORK/slack_$corner.log") || fail "timing at $corner stopped"
  echo "$out" | grep -oP '^worst_slack \K\S+' | tail -1 || true
}
PLAT=$FLOW_HOME/platforms/ihp-sg13g2/lib
slow=$(slack slow "$PLAT/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(slack fast "$PLAT/sg13g2_stdcell_fast_1p32V_m40C.lib")
num='^-?[0-9]+(\.[0-9]+)?$'
[[ $slow =~ $num ]] || fail "no slack at the slow corner"
[[ $fast =~ $num ]] || fail "no slack at the fast corner"

echo "violations = $((drc + ant))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
