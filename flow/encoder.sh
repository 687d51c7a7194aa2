#!/usr/bin/env bash
# encoder through the stock OpenROAD flow
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$run" NUM_CORES="${NUM_CORES:-2}")

fail() {
  echo "encoder.sh: $*" >&2
  exit 1
}

# read a variable of the flow's configuration
flow_var() {
  local line
  line=$(cd "$run" && "${orfs[@]}" "print-$1" | grep "^$1: ") || fail "no $1 in the configuration"
  echo "${line#*: }"
}

# clear the last run's outputs
cd "$run"
rm -rf logs objects reports results timing_* encoder_*.spef flow.log

# run synthesis to detailed routing
echo "encoder.sh: ORFS flow, synthesis to detailed route, in $run"
"${orfs[@]}" route > flow.log 2>&1 || {
  grep -h "ERROR" flow.log >&2 || true
  fail "the flow failed: see $run/flow.log"
}
results=$run/results/ihp-sg13g2/encoder/base
reports=$run/reports/ihp-sg13g2/encoder/base
[ -f "$results/5_route.odb" ] || fail "no routed design in $results"

# time the routed design one corner at a time
rules=$(flow_var RCX_RULES)
for corner in slow fast; do
  echo "encoder.sh: post-route timing at $corner"
  libs=$(flow_var "${corner^^}_LIB_FILES")
  CORNER_LIBS=$libs ROUTE_ODB=$results/5_route.odb RCX_RULES=$rules \
    ENCODER_SDC=$here/encoder.sdc SPEF_FILE=$run/encoder_$corner.spef \
    TIMING_REPORT=$run/timing_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 1 "$here/timing.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed: see $run/timing_$corner.log"
  rm -f "$run/encoder_$corner.spef"
done

# print the figures
echo "encoder.sh: figures from the route's DRC report and both corners' timing (${SECONDS} s wall)"
python3 "$root/tools/flow_figures.py" "$reports/5_route_drc.rpt" "$run/timing_slow.rpt" "$run/timing_fast.rpt"
