#!/usr/bin/env bash
# the model bench: block runs give the model's parameters, the model runs at codes 4, 8 and 12,
# and forced-code transistor runs at the same codes are the reference; a failed run fails the bench
set -euo pipefail
export ROOT=$PWD
dir=${SIGNOFF_DIR:?the model bench runs under signoff (SIGNOFF_DIR unset)}
codes="4 8 12"
# MODEL_BLOCKS_ONLY=1 (make sweep) stops after the block runs, prints the parameters and writes
# the model card to MODEL_PARAMS_OUT
blocks_only=${MODEL_BLOCKS_ONLY:-0}
cycles=${MODEL_CYCLES:-48}
cd "$dir"
rm -rf run_* ./*.dat begzeta.osdi model_params.spice

openvaf --target_cpu generic "$ROOT/model/begzeta.va" -o begzeta.osdi > openvaf.log 2>&1 || {
  cat openvaf.log >&2; echo "model: openvaf failed" >&2; exit 1; }

jobs="blocks gate"
[ "$blocks_only" = 1 ] || for k in $codes; do jobs="$jobs code_$k"; done
for job in $jobs; do
  mkdir -p "run_$job"
  case $job in
    code_*)
      echo ".param code=${job#code_}" > "run_$job/code.param"
      echo ".param f0=2.44e9" > "run_$job/f0.param"
      # the chain's forced-code deck, cut from 64 to $cycles LO cycles
      sed "s/{64\*T}/{$cycles*T}/" "$ROOT/benches/chain_code.sp" > "run_$job/deck.sp"
      grep -q "{$cycles\*T}" "run_$job/deck.sp" || {
        echo "model: the forced-code deck has no 64-cycle .tran line to cut" >&2; exit 1; } ;;
    *) cp "$ROOT/benches/model_$job.sp" "run_$job/deck.sp" ;;
  esac
done

# three ngspice runs at a time, the long transistor runs first, niced below the chain's runs
printf '%s\n' $jobs | tac | xargs -P 3 -I{} sh -c \
  'cd run_{} && { nice -n 10 ngspice -b deck.sp > run.log 2>&1 || echo "ngspice exit status $?" >> run.log; }'

failed=0
for job in $jobs; do
  log=run_$job/run.log
  if grep -Eqi '^\s*error|timestep too small|simulation\(s\) aborted|cannot open|^ngspice exit status|failed' "$log"; then
    echo "model: run $job failed; see $dir/$log" >&2
    grep -Ei '^\s*error|timestep too small|aborted|cannot open|failed' "$log" | head -3 | sed 's/^/  /' >&2
    failed=1
  fi
done
[ $failed = 0 ] || exit 1
mv run_blocks/blocks.dat blocks.dat
mv run_gate/gate.dat gate.dat

cd "$ROOT"
if [ "$blocks_only" = 1 ]; then
  exec python3 -m measure.model parameters --dir "$dir" --write "${MODEL_PARAMS_OUT:-$dir/model_params.spice}"
fi
# the parameters are printed once, with the comparison
python3 -m measure.model parameters --dir "$dir" --write "$dir/model_params.spice" > /dev/null
cd "$dir"
mkdir -p run_model
cp "$ROOT/benches/model_codes.sp" run_model/deck.sp
(cd run_model && ngspice -b deck.sp > run.log 2>&1) || {
  echo "model: the model run failed; see $dir/run_model/run.log" >&2; exit 1; }
for k in $codes; do mv "run_code_$k/code.dat" "code_$k.dat"; done
mv run_model/model.dat model.dat
cd "$ROOT"
python3 -m measure.model compare --dir "$dir" --codes $codes
