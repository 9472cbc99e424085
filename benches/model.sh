#!/bin/bash
# lna60 model from stage benches at one corner, against the extracted transistors
# Usage: model.sh [full|gain]. gain runs the stage sweeps and both S-parameter runs alone.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
cd "$SIGNOFF_DIR"

mode=${1:-full}
case $mode in
  full | gain) ;;
  *) echo "model.sh: unknown mode '$mode'" >&2; exit 1 ;;
esac

# The transistors' two tones take nearly all of a run, so they run at tt alone. The model's
# own two tones are short and run at every corner.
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
rm -f model_*.sp model_*.log openvaf.log circuit.s2p model.s2p circuit_noise.dat circuit_twotone_*.dat model_noise.dat \
  model_twotone_*.dat stages_*.dat twotone_m*.dat stage_bias.param model_wiring.spice stage_models.param hbt_stage.osdi

# one thread, on top of signoff's own start-up file (models and OSDI)
{
  if [ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ]; then
    cat "$SPICE_USERINIT_DIR/.spiceinit"
  fi
  echo "set num_threads=1"
} > .spiceinit

# a deck's .include line replaced, failing if the deck no longer has it
include_line() {
  local source=$1 file=$2 replacement=$3
  grep -q -x -F ".include $file" "$source" || fail "$source does not include $file"
  awk -v old=".include $file" -v new="$replacement" '$0 == old { print new; next } { print }'
}

# transistor deck: the corner's models and the extracted core in place of the schematic
circuit_deck() {
  local source=$root/benches/$1.sp
  include_line "$source" ip/lna60_core.spice ".include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST" < "$source" > "$1.tmp"
  include_line "$1.tmp" ip/lna60_network.spice ".include $root/ip/lna60_network.spice" < "$1.tmp"
  rm -f "$1.tmp"
}

# model deck: the corner's models for the kit's passives, the network and the model netlist
model_deck() {
  local source=$root/benches/$1.sp
  include_line "$source" ip/lna60_network.spice ".include $SIGNOFF_HEADER
.include $root/ip/lna60_network.spice" < "$source" > "$1.tmp"
  include_line "$1.tmp" model/lna60_model.spice ".include $root/model/lna60_model.spice" < "$1.tmp"
  rm -f "$1.tmp"
}

# stage deck: the corner's models ahead of the stages
stage_deck() {
  echo "* $1 at $SIGNOFF_CORNER"
  cat "$SIGNOFF_HEADER"
  tail -n +2 "$root/benches/$1.sp"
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

# run one deck and check its log and results
simulate() {
  local deck=$1
  shift
  local log=${deck%.sp}.log
  rm -f "$@"
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "ngspice failed on $deck"
  fi
  if grep -q -i -E '^\s*error|no such vector|not available or has zero length|timestep too small' "$log"; then
    grep -i -E '^\s*error|no such vector|not available or has zero length|timestep too small' "$log" >&2
    fail "ngspice reported an error on $deck"
  fi
  local result
  for result in "$@"; do
    [ -s "$result" ] || fail "ngspice wrote no $result from $deck"
  done
}

# one thread for the fit's linear algebra too
fit() {
  (cd "$root" && OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 python3 -m rfmeasure.model_fit "$@") || fail "model_fit $1 failed"
}

# transistors: operating point and S-parameters
circuit_deck model_bias > model_bias.sp
simulate model_bias.sp
circuit_deck sparams > model_sparams.sp
replace_line model_sparams.sp "sp lin 399 1g 200g" "sp lin 81 50g 70g"
replace_line model_sparams.sp "wrs2p lna60.s2p" "wrs2p circuit.s2p"
simulate model_sparams.sp circuit.s2p

# each stage alone at the amplifier's bias
fit bias "$SIGNOFF_NETLIST"
[ -s stage_bias.param ] && [ -s model_wiring.spice ] || fail "the bias step wrote no stage_bias.param or model_wiring.spice"
stage_deck model_stages > model_stages.sp
simulate model_stages.sp stages_sp.dat stages_sp_q3.dat
stage_tones=()
if [ "$mode" = full ]; then
  stage_deck model_stages_twotone > model_stages_twotone.sp
  simulate model_stages_twotone.sp stages_twotone_low.dat stages_twotone_high.dat
  stage_tones=(stages_twotone_low.dat stages_twotone_high.dat)
fi
fit fit --corner "$SIGNOFF_CORNER" "${stage_tones[@]}"
[ -s stage_models.param ] || fail "the fit wrote no stage_models.param"

if ! openvaf "$root/model/hbt_stage.va" -o hbt_stage.osdi > openvaf.log 2>&1; then
  cat openvaf.log >&2
  fail "openvaf failed on model/hbt_stage.va"
fi
[ -s hbt_stage.osdi ] || fail "openvaf wrote no hbt_stage.osdi"

# the model alone
model_deck model_va_sparams > model_va_sparams.sp
simulate model_va_sparams.sp model.s2p

if [ "$mode" = gain ]; then
  fit report --no-noise
  exit 0
fi

# noise of both
circuit_deck noise > model_noise.sp
replace_line model_noise.sp "wrdata noise.dat inoise_spectrum onoise_spectrum" "wrdata circuit_noise.dat inoise_spectrum onoise_spectrum"
simulate model_noise.sp circuit_noise.dat
model_deck model_va_noise > model_va_noise.sp
simulate model_va_noise.sp model_noise.dat

# the model's two tones
model_deck model_va_twotone > model_va_twotone.sp
model_tones=()
for level in $levels; do
  level_deck model_va_twotone "$level"
  simulate "model_va_twotone_m${level#-}.sp" "twotone_m${level#-}.dat"
  mv "twotone_m${level#-}.dat" "model_twotone_m${level#-}.dat"
  model_tones+=("model_twotone_m${level#-}.dat")
done

# the transistors' two tones, at tt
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

fit report --model-tones "${model_tones[@]}" --circuit-tones "${circuit_tones[@]}"
