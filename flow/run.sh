#!/bin/bash
# Sequencer through the stock ORFS flow on ihp-sg13g2, then its synthesised netlist through the logic testbench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-2}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# tools and kit
[ -f "$flow_home/Makefile" ] || fail "no ORFS Makefile in $flow_home"
for tool in make yosys openroad klayout iverilog vvp python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib
  [ -f "$lib" ] || fail "no Liberty $lib"
done
[[ "$cores" =~ ^[1-9][0-9]*$ ]] || fail "NUM_CORES must be a positive integer, not '$cores'"

# fresh run folder
# The flow's make targets follow file dates, so results left from an earlier
# run would be taken as done. Every run starts from empty folders.
orfs=$work/orfs
rm -rf "$orfs" "$work/gate" "$work/flow.log"
mkdir -p "$orfs"

# flow
# yosys-abc can hang with a long TMPDIR, so it gets /tmp.
start=$(date +%s)
if ! (cd "$orfs" && TMPDIR=/tmp make -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES="$cores" finish) \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "run.sh: flow done in $(( $(date +%s) - start )) s on $cores cores" >&2

results=$orfs/results/ihp-sg13g2/lna60_seq/base
reports=$orfs/reports/ihp-sg13g2/lna60_seq/base
logs=$orfs/logs/ihp-sg13g2/lna60_seq/base

# figures from the flow's metrics
metric() {
  python3 - "$1" "$2" <<'PY'
import json, math, sys
path, key = sys.argv[1], sys.argv[2]
try:
    with open(path) as handle:
        value = json.load(handle)[key]
    number = float(value)
except (OSError, ValueError, KeyError, TypeError) as error:
    sys.exit(f"run.sh: no number for {key} in {path}: {error!r}")
if not math.isfinite(number):
    sys.exit(f"run.sh: {key} in {path} is {value}")
print(value)
PY
}

# slack at each corner
# corner_slack.tcl writes the worst setup and hold slack of each corner on the
# extracted final layout, and we print the worst of the two corners. The flow's
# own figures (finish__timing__*__ws) are taken over both corners at once, so
# they must agree with ours to the report's last digit.
corner_report=$reports/6_corner_slack.rpt
[ -f "$corner_report" ] || fail "no corner slack report $corner_report"
worst() {
  local check=$1 corner line value slack=""
  for corner in slow fast; do
    line=$(grep -E "^$check $corner " "$corner_report" || true)
    [ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] || fail "no single $check line for the $corner corner in $corner_report"
    value=${line##* }
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "unreadable $check slack '$value' for the $corner corner"
    if [ -z "$slack" ] || awk -v a="$value" -v b="$slack" 'BEGIN { exit !(a < b) }'; then
      slack=$value
    fi
  done
  echo "$slack"
}
setup=$(worst setup)
hold=$(worst hold)

setup_metric=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold_metric=$(metric "$logs/6_report.json" finish__timing__hold__ws)
for pair in "$setup $setup_metric" "$hold $hold_metric"; do
  read -r ours theirs <<< "$pair"
  awk -v a="$ours" -v b="$theirs" 'BEGIN { d = a - b; exit !(d < 0.0006 && d > -0.0006) }' \
    || fail "corner slack $ours ns disagrees with the flow's metric $theirs ns"
done

# detailed router
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
[[ "$violations" =~ ^[0-9]+$ ]] || fail "unreadable route violation count '$violations'"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"

# gate-level simulation of the synthesised netlist
netlist=$results/1_2_yosys.v
[ -f "$netlist" ] || fail "no synthesised netlist $netlist"
SIGNOFF_DIR="$work/gate" bash "$root/benches/logic.sh" --netlist "$netlist" --prefix gate_
