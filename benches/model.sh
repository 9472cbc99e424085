#!/bin/bash
# Verilog-A model of lna60 fitted to the extracted core at one corner, then simulated alone
# Usage: model.sh [full|gain]. gain fits and runs the model's S-parameters alone.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
cd "$SIGNOFF_DIR"

mode=${1:-full}
case $mode in
  full | gain) ;;
  *) echo "model.sh: unknown mode '$mode'" >&2; exit 1 ;;
esac

# The transistors' two tones take nearly all of a run, so they run at tt alone. The model
# then has no cubic term at the other corners and gives no IIP3 there.
twotone=no
if [ "$mode" = full ] && [ "$SIGNOFF_CORNER" = tt ]; then
  twotone=yes
fi

# Available power of each tone in dBm. IM3 at -45 dBm stays 40 dB above the
# solver's own error, and -40 dBm keeps Q3 under 1.5 V at ff_cold.
levels="-45 -40"
vce_limit=1.6

fail() {
  echo "model.sh: $*" >&2
  exit 1
}

# nothing left from an earlier run
rm -f model_*.sp model_*.log circuit.s2p circuit_noise.dat circuit_twotone_*.dat model.s2p model_noise.dat \
  model_twotone_*.dat twotone.dat twotone_m*.dat lna60_model.params lna60_model.osdi openvaf.log

# one thread, on top of signoff's own start-up file (models and OSDI)
{
  if [ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ]; then
    cat "$SPICE_USERINIT_DIR/.spiceinit"
  fi
  echo "set num_threads=1"
} > .spiceinit

# transistor deck: the corner's models and the extracted core in place of the schematic
circuit_deck() {
  local source=$root/benches/$1.sp
  grep -q '^\.include ip/lna60_core\.spice$' "$source" || fail "$source does not include ip/lna60_core.spice"
  grep -q '^\.include ip/lna60_network\.spice$' "$source" || fail "$source does not include ip/lna60_network.spice"
  sed -e "s|^\.include ip/lna60_core\.spice$|.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST|" \
      -e "s|^\.include ip/lna60_network\.spice$|.include $root/ip/lna60_network.spice|" "$source"
}

# a line of a deck replaced, failing if the deck no longer has it
replace_line() {
  local deck=$1 old=$2 new=$3
  grep -q -x -F "$old" "$deck" || fail "$deck has no line '$old'"
  awk -v old="$old" -v new="$new" '$0 == old { print new; next } { print }' "$deck" > "$deck.tmp"
  mv "$deck.tmp" "$deck"
}

# deck at one tone level, as NAME_mLEVEL.sp writing twotone_mLEVEL.dat
level_deck() {
  local name=$1 level=$2
  grep -q '^\.param ptone=' "$name.sp" || fail "$name.sp sets no ptone"
  grep -q '^wrdata twotone\.dat ' "$name.sp" || fail "$name.sp writes no twotone.dat"
  sed -e "s|^\.param ptone=[-0-9.]*|.param ptone=$level|" \
      -e "s|^wrdata twotone\.dat |wrdata twotone_m${level#-}.dat |" "$name.sp" > "${name}_m${level#-}.sp"
}

# run one deck and check its log and result
simulate() {
  local deck=$1 result=$2
  local log=${deck%.sp}.log
  rm -f "$result"
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "ngspice failed on $deck"
  fi
  if grep -q -i -E '^\s*error|no such vector|not available or has zero length|timestep too small' "$log"; then
    grep -i -E '^\s*error|no such vector|not available or has zero length|timestep too small' "$log" >&2
    fail "ngspice reported an error on $deck"
  fi
  [ -s "$result" ] || fail "ngspice wrote no $result from $deck"
}

# transistors: S-parameters, noise and two tones
# The sign-off decks serve as they are, the S-parameters on a finer grid around 60 GHz.
circuit_deck sparams > model_sparams.sp
replace_line model_sparams.sp "sp lin 399 1g 200g" "sp lin 81 50g 70g"
replace_line model_sparams.sp "wrs2p lna60.s2p" "wrs2p circuit.s2p"
simulate model_sparams.sp circuit.s2p
if [ "$mode" = full ]; then
  circuit_deck noise > model_noise.sp
  replace_line model_noise.sp "wrdata noise.dat inoise_spectrum onoise_spectrum" "wrdata circuit_noise.dat inoise_spectrum onoise_spectrum"
  simulate model_noise.sp circuit_noise.dat
fi

circuit_tones=()
if [ "$twotone" = yes ]; then
  circuit_deck model_twotone > model_twotone.sp

  # The two levels are long transients, so they run side by side, one thread each.
  pids=()
  for level in $levels; do
    level_deck model_twotone "$level"
    simulate "model_twotone_m${level#-}.sp" "twotone_m${level#-}.dat" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do
    wait "$pid" || fail "a two-tone run of the transistors failed"
  done

  vce_max=
  for level in $levels; do
    name=model_twotone_m${level#-}
    mv "twotone_m${level#-}.dat" "circuit_twotone_m${level#-}.dat"
    circuit_tones+=("circuit_twotone_m${level#-}.dat")

    # largest VCE of Q1, Q2 and Q3 over the run
    for device in q1 q2 q3; do
      value=$(sed -n -E "s/^vce_${device} = ([-+0-9.eE]+)$/\1/p" "$name.log")
      [ -n "$value" ] || fail "$name.log has no vce_$device"
      echo "vce_$device at $level dBm: $value V" >&2
      vce_max=$(awk -v a="$value" -v b="${vce_max:-$value}" 'BEGIN { print (a > b) ? a : b }')
    done
  done
  echo "vce_max_v = $vce_max"
  if awk -v v="$vce_max" -v limit="$vce_limit" 'BEGIN { exit !(v >= limit) }'; then
    fail "VCE reached $vce_max V in the two-tone runs, at or above the model's limit of $vce_limit V"
  fi
fi

# fit and compile
noise_flag=()
[ "$mode" = gain ] && noise_flag=(--no-noise)
(cd "$root" && python3 -m rfmeasure.model_fit fit --corner "$SIGNOFF_CORNER" "${noise_flag[@]}" "${circuit_tones[@]}") || fail "the fit failed"
[ -s lna60_model.params ] || fail "the fit wrote no lna60_model.params"
if ! openvaf "$root/model/lna60_model.va" -o lna60_model.osdi > openvaf.log 2>&1; then
  cat openvaf.log >&2
  fail "openvaf failed on model/lna60_model.va"
fi
[ -s lna60_model.osdi ] || fail "openvaf wrote no lna60_model.osdi"

# the model alone
cp "$root/benches/model_va_sparams.sp" .
simulate model_va_sparams.sp model.s2p
if [ "$mode" = full ]; then
  cp "$root/benches/model_va_noise.sp" .
  simulate model_va_noise.sp model_noise.dat
fi

model_tones=()
if [ "$twotone" = yes ]; then
  cp "$root/benches/model_va_twotone.sp" .
  for level in $levels; do
    level_deck model_va_twotone "$level"
    simulate "model_va_twotone_m${level#-}.sp" "twotone_m${level#-}.dat"
    mv "twotone_m${level#-}.dat" "model_twotone_m${level#-}.dat"
    model_tones+=("model_twotone_m${level#-}.dat")
  done
fi

(cd "$root" && python3 -m rfmeasure.model_fit report "${noise_flag[@]}" "${model_tones[@]}") || fail "the model's figures could not be read"
