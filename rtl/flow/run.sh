#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/rtl/flow
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results=$out/results/ihp-sg13g2/gavsa_bist/base
logs=$out/logs/ihp-sg13g2/gavsa_bist/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() { echo "flow: $*" >&2; exit 1; }

rm -rf "$out"/{logs,objects,reports,results}
mkdir -p "$out"

# openroad and klayout write settings under HOME, which CI can leave empty
if [[ -z ${HOME:-} || ! -w ${HOME:-/nonexistent} ]]; then
  export HOME=$out/home
  mkdir -p "$HOME"
fi

# stock flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=3 \
  >"$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; fail "the flow stopped, see $out/flow.log"; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# route violations
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"

# slack, one corner loaded at a time
slack() {
  local log=$out/sta_$1.log setup hold
  FLOW_RESULTS=$results FLOW_SDC=$here/constraint.sdc CORNER_LIB=$2 \
    openroad -no_init -no_splash -exit "$here/slack.tcl" >"$log" 2>&1 || fail "sta at $1 stopped, see $log"
  ! grep -q '^Warning' "$log" || fail "unconstrained or unread timing at $1, see $log"
  setup=$(awk '$1 == "setup_ns" { print $2 }' "$log")
  hold=$(awk '$1 == "hold_ns" { print $2 }' "$log")
  [[ $setup =~ ^-?[0-9]{1,3}\.[0-9]+$ && $hold =~ ^-?[0-9]{1,3}\.[0-9]+$ ]] || fail "no slack in $log"
  echo "$1: setup $setup ns, hold $hold ns" >&2
  awk -v setup="$setup" -v hold="$hold" 'BEGIN { printf "%.4f\n", setup < hold ? setup : hold }'
}
slow=$(slack slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(slack fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

"${PYTHON_EXE:-python3}" "$here/png.py" "$results/6_final.gds" \
  "$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp" "$out/bist_routed.png" \
  || fail "the routed block was not drawn"

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
