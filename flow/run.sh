#!/usr/bin/env bash
# The counter through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) to a routed
# layout, then its sign-off figures. Prints exactly three lines:
#   violations = N        routing DRC violations left by the detailed router
#   slack_slow_ns = X     worst setup or hold slack, slow Liberty alone, 5% derate, routed SPEF
#   slack_fast_ns = Y     the same at the fast Liberty
# Exits non-zero only when the flow did not finish or a report is missing.
# Run from anywhere; everything it makes lands in build/flow/.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cores=$(nproc); (( cores > 4 )) && cores=4
mkdir -p "$work"
results=$work/results/ihp-sg13g2/vescel_counter/base
reports=$work/reports/ihp-sg13g2/vescel_counter/base
logs=$work/logs/ihp-sg13g2/vescel_counter/base

# The flow, from a clean state each time (it is a few minutes), its log kept beside the results.
rm -rf "$work"/{results,reports,logs,objects}
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$cores finish > "$work/flow.log" 2>&1; then
  echo "run.sh: the flow stopped; see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 2
fi
for f in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [[ -f $f ]] || { echo "run.sh: missing $f" >&2; exit 3; }
done

# Routing DRC: the detailed router writes one 'violation type' block per violation left.
echo "violations = $(grep -c 'violation type' "$reports/5_route_drc.rpt")"

# Sign-off timing, one corner's Liberty alone in each OpenROAD session.
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  VESCEL_ODB=$results/6_final.odb VESCEL_SPEF=$results/6_final.spef VESCEL_LIB=$lib \
  VESCEL_SDC=$root/flow/constraint.sdc VESCEL_CORNER=$corner \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
  slack=$(sed -n 's/^worst_slack_ns = //p' "$work/sta_$corner.log")
  [[ -n $slack ]] || { echo "run.sh: no slack in $work/sta_$corner.log" >&2; exit 4; }
  echo "slack_${corner}_ns = $slack"
done
