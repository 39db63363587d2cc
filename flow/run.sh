#!/bin/bash
# runs the stock flow on the controller in build/flow and prints the routed design's figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/khulomb_ctrl/base
logs=$work/logs/ihp-sg13g2/khulomb_ctrl/base

# a stale database must never be read as this run's
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export KHULOMB_ROOT=$root
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" \
  > flow.log 2>&1 || { tail -n 30 flow.log; echo "flow failed, log in $work/flow.log"; exit 1; }

for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef"; do
  [ -s "$file" ] || { echo "missing $file"; exit 1; }
done

# the detailed router's own count after its last iteration
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": \([0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || { echo "no violation count in $logs/5_2_route.json"; exit 1; }
echo "route_violations = $violations"

# each corner alone, derate applied after the sdc
cat > slack.tcl <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup = [format %.3f [worst_slack -max]]"
puts "hold = [format %.3f [worst_slack -min]]"
TCL
for corner in slow fast; do
  if [ $corner = slow ]; then lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; else lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; fi
  CORNER_LIB=$lib RESULTS=$results openroad -exit -no_init -no_splash slack.tcl > slack_$corner.log 2>&1 \
    || { cat slack_$corner.log; echo "slack reading failed at $corner"; exit 1; }
  for kind in setup hold; do
    value=$(sed -n "s/^$kind = \(-\?[0-9.]*\)$/\1/p" slack_$corner.log)
    [ -n "$value" ] || { cat slack_$corner.log; echo "no $kind slack at $corner"; exit 1; }
    echo "${kind}_${corner}_ns = $value"
  done
done
