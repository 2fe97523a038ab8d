#!/usr/bin/env bash
# the band bench: the chain's search run at 2.40, 2.44 and 2.48 GHz, the three at once, then the
# measure; a failed run fails the bench
set -euo pipefail
export ROOT=$PWD
dir=${SIGNOFF_DIR:?the band bench runs under signoff (SIGNOFF_DIR unset)}
freqs="2400 2440 2480"
cd "$dir"
rm -rf run_*

for mhz in $freqs; do
  mkdir -p "run_$mhz"
  cp "$ROOT/benches/chain_search.sp" "run_$mhz/deck.sp"
  echo ".param f0=${mhz}e6" > "run_$mhz/f0.param"
done

printf '%s\n' $freqs | xargs -P 3 -I{} sh -c \
  'cd run_{} && { ngspice -b deck.sp > run.log 2>&1 || echo "ngspice exit status $?" >> run.log; }'

failed=0
for mhz in $freqs; do
  log=run_$mhz/run.log
  if grep -Eqi '^\s*error|timestep too small|simulation\(s\) aborted|cannot open|^ngspice exit status' "$log"; then
    echo "band: run at $mhz MHz failed; see $dir/$log" >&2
    grep -Ei '^\s*error|timestep too small|aborted|cannot open' "$log" | head -3 | sed 's/^/  /' >&2
    failed=1
  fi
done
[ $failed = 0 ] || exit 1

cd "$ROOT"
python3 -m measure.band --dir "$dir"
