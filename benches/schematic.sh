#!/bin/bash
# A bench deck on the core's schematic with estimated wire loads: schematic.sh DECK RESULT POST...
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
deck_source=$root/$1
result=$2
shift 2
name=$(basename "$deck_source" .sp)_schematic
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"
rm -f "$result"

# The core comes from its schematic, with the wire loads of ip/wire_loads.spice,
# in place of the extracted netlist, so the rows of these benches stay on the schematic.
python3 "$root/benches/wired_schematic.py" "$name.sp" --deck "$deck_source" --header "$SIGNOFF_HEADER" \
  --kit-cells "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# one thread, on top of signoff's own start-up file (models and OSDI)
{
  if [ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ]; then
    cat "$SPICE_USERINIT_DIR/.spiceinit"
  fi
  echo "set num_threads=1"
} > .spiceinit

if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
  tail -n 20 "$name.log" >&2
  echo "schematic.sh: ngspice failed on $name.sp" >&2
  exit 1
fi
if grep -q -i -E '^\s*error|no such vector|not available or has zero length' "$name.log"; then
  grep -i -E '^\s*error|no such vector|not available or has zero length' "$name.log" >&2
  echo "schematic.sh: ngspice reported an error on $name.sp" >&2
  exit 1
fi
if [ ! -s "$result" ]; then
  echo "schematic.sh: ngspice wrote no $result" >&2
  exit 1
fi

# figures the deck printed, then the post's
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' "$name.log" || true
cd "$root"
"$@"
