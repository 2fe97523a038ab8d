#!/usr/bin/env bash
# the chain bench: the 16 forced-code runs one after another beside the search run, the
# small-signal run, then the measure; a failed run fails the bench
set -euo pipefail
export ROOT=$PWD
dir=${SIGNOFF_DIR:?the chain bench runs under signoff (SIGNOFF_DIR unset)}
# the LO frequency: 2.44 GHz, or a band edge for the crossings
f0=${CHAIN_F0:-2.44e9}
cd "$dir"
rm -rf run_* ./*.dat

jobs="search ac"
for k in $(seq 0 15); do jobs="$jobs code_$k"; done
for job in $jobs; do
  mkdir -p "run_$job"
  case $job in
    code_*) echo ".param code=${job#code_}" > "run_$job/code.param"; deck=chain_code.sp ;;
    *) deck=chain_$job.sp ;;
  esac
  cp "$ROOT/benches/$deck" "run_$job/deck.sp"
  echo ".param f0=$f0" > "run_$job/f0.param"
done

# two ngspice runs at a time: the search run, the longest, starts first and the others follow in
# the second slot; signoff runs the four corners at once, so the chain fills the 8 cores. The
# other runs are niced, so that the search runs, which set CI's time, keep their cores while the
# other benches start beside them.
printf '%s\n' $jobs | xargs -P 2 -I{} sh -c \
  'cd run_{} && { if [ {} = search ]; then n=0; else n=5; fi
    nice -n $n ngspice -b deck.sp > run.log 2>&1 || echo "ngspice exit status $?" >> run.log; }'

failed=0
for job in $jobs; do
  log=run_$job/run.log
  if grep -Eqi '^\s*error|timestep too small|simulation\(s\) aborted|cannot open|^ngspice exit status' "$log"; then
    echo "chain: run $job failed; see $dir/$log" >&2
    grep -Ei '^\s*error|timestep too small|aborted|cannot open' "$log" | head -3 | sed 's/^/  /' >&2
    failed=1
  fi
done
[ $failed = 0 ] || exit 1

for k in $(seq 0 15); do mv "run_code_$k/code.dat" "code_$k.dat"; done
mv run_search/search.dat search.dat
mv run_ac/ac.dat ac.dat
cd "$ROOT"
python3 -m measure.chain --dir "$dir" --f0 "$f0"
