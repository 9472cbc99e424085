#!/bin/bash
# Sequencer testbench in Icarus: prints failures, unknown_outputs and stopped_clock_failures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/${BUILD:-build}/logic}
netlist=""
prefix=""

while [ $# -gt 0 ]; do
  case "$1" in
    --netlist) netlist=${2:?logic.sh: --netlist needs a file}; shift 2 ;;
    --prefix) prefix=${2:?logic.sh: --prefix needs a name}; shift 2 ;;
    *) echo "logic.sh: unknown option $1" >&2; exit 2 ;;
  esac
done

mkdir -p "$work"

# design sources, RTL or a netlist on the kit's cells
if [ -z "$netlist" ]; then
  sources=("$root/rtl/lna60_seq.sv")
else
  cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  for file in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    [ -f "$file" ] || { echo "logic.sh: $file not found" >&2; exit 1; }
  done

  # Icarus stops at the kit's specify blocks (ifnone on edge paths), so we
  # simulate a copy without them. The flip-flops read their inputs through the
  # delayed_* nets of the timing checks, which are tied to the ports instead.
  awk '
    /^[[:space:]]*specify/ { in_specify = 1 }
    !in_specify { print }
    /^[[:space:]]*endspecify/ { in_specify = 0; next }
    !in_specify && /^[[:space:]]*wire[[:space:]]+delayed_/ {
      line = $0
      gsub(/wire|[;,]/, " ", line)
      count = split(line, names, " ")
      for (i = 1; i <= count; i++) {
        port = names[i]
        sub(/^delayed_/, "", port)
        print "\tassign " names[i] " = " port ";"
      }
    }' "$cells/sg13g2_stdcell.v" > "$work/sg13g2_stdcell_icarus.v"
  if grep -q -E 'specify|\$setuphold|\$recrem' "$work/sg13g2_stdcell_icarus.v"; then
    echo "logic.sh: timing checks left in the cell models' copy" >&2
    exit 1
  fi
  sources=("$netlist" "$work/sg13g2_stdcell_icarus.v" "$cells/sg13g2_udp.v")
fi

iverilog -g2012 -o "$work/lna60_seq_tb.vvp" "$root/benches/lna60_seq_tb.sv" "${sources[@]}"
vvp -n "$work/lna60_seq_tb.vvp" > "$work/lna60_seq_tb.log"

# Only the three figures go to stdout. Anything else the testbench said goes to
# stderr, so a missing figure means the simulation did not finish.
grep -v -E '^(failures|unknown_outputs|stopped_clock_failures) = ' "$work/lna60_seq_tb.log" >&2 || true
failures=$(grep -E '^failures = [0-9]+$' "$work/lna60_seq_tb.log" || true)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$work/lna60_seq_tb.log" || true)
stopped=$(grep -E '^stopped_clock_failures = [0-9]+$' "$work/lna60_seq_tb.log" || true)
if [ -z "$failures" ] || [ -z "$unknown" ] || [ -z "$stopped" ]; then
  echo "logic.sh: the testbench printed no result" >&2
  exit 1
fi
echo "$prefix$failures"
echo "$prefix$unknown"
echo "$prefix$stopped"
