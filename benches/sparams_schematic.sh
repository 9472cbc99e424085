#!/bin/bash
# S-parameters of the core's schematic with estimated wire loads: the sparams deck, assembled here
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
deck_source=$root/benches/sparams.sp
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"
rm -f lna60.s2p

# Deck assembly
# The core comes from its schematic with the estimated wire loads, built by
# benches/wired_schematic.py, in place of the extracted netlist, so the rows
# of this bench stay on the schematic. Relative includes are made absolute
# from the project's root, and the kit's standard cells come from the kit.
wired=$SIGNOFF_DIR/lna60_core_wired.spice
python3 "$root/benches/wired_schematic.py" "$wired"
{
  echo "* sparams_schematic: the sparams deck on the core's schematic"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".include $wired"
  tail -n +2 "$deck_source" \
    | sed -e "s|\$ROOT\b|$root|g; s|\${ROOT}|$root|g" \
    | awk -v root="$root" '
        tolower($1) ~ /^\.inc/ && $2 ~ /sg13g2_stdcell\.spice|lna60_core\.spice/ { next }
        tolower($1) ~ /^\.inc/ {
          path = $2
          gsub(/["'\'']/, "", path)
          if (path !~ /^\//) { $2 = root "/" path }
        }
        { print }'
} > sparams_schematic.sp

# one thread, on top of signoff's own start-up file (models and OSDI)
{
  if [ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ]; then
    cat "$SPICE_USERINIT_DIR/.spiceinit"
  fi
  echo "set num_threads=1"
} > .spiceinit

if ! ngspice -b sparams_schematic.sp > sparams_schematic.log 2>&1; then
  tail -n 20 sparams_schematic.log >&2
  echo "sparams_schematic.sh: ngspice failed" >&2
  exit 1
fi
if grep -q -i -E '^\s*error' sparams_schematic.log; then
  grep -i -E '^\s*error' sparams_schematic.log >&2
  echo "sparams_schematic.sh: ngspice reported an error" >&2
  exit 1
fi
if [ ! -s lna60.s2p ]; then
  echo "sparams_schematic.sh: ngspice wrote no lna60.s2p" >&2
  exit 1
fi

cd "$root"
python3 -m rfmeasure.sparams_report
