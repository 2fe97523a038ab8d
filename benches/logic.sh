#!/usr/bin/env bash
# the logic bench: the search through d_cosim around the Verilog-A model over the grid and the
# cases, then the reset test; a run that fails or leaves no output fails the bench
set -euo pipefail
root=$PWD
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"
rm -rf sweep_* search_* begzeta_search.vvp tb_reset.vvp begzeta.osdi openvaf.log tb_reset.log

# build: the search for d_cosim, the model, the reset test
iverilog -g2012 -Wall -s begzeta_search_cosim -o begzeta_search.vvp \
  "$root/rtl/begzeta_search.sv" "$root/rtl/begzeta_search_cosim.sv"
openvaf --target_cpu generic "$root/model/begzeta.va" -o begzeta.osdi > openvaf.log 2>&1 || {
  cat openvaf.log >&2; echo "logic: openvaf failed" >&2; exit 1; }
iverilog -g2012 -Wall -s tb_reset -o tb_reset.vvp \
  "$root/rtl/begzeta_search.sv" "$root/tests/logic/tb_reset.sv"

cd "$root"
runs=$(python3 -m measure.logic prepare --dir "$dir")
cd "$dir"
for run in $runs; do
  case $run in
    sweep_*) cp "$root/benches/logic_sweep.sp" "$run/deck.sp" ;;
    *) cp "$root/benches/logic_search.sp" "$run/deck.sp"
       ln -sf "$dir/begzeta_search.vvp" "$run/begzeta_search.vvp" ;;
  esac
  ln -sf "$dir/begzeta.osdi" "$run/begzeta.osdi"
done

printf '%s\n' $runs | xargs -P 2 -I{} sh -c \
  'cd {} && { ngspice -b deck.sp > run.log 2>&1 || echo "ngspice exit status $?" >> run.log; }'

failed=0
for run in $runs; do
  log=$run/run.log
  if grep -Eqi '^\s*error|simulation\(s\) aborted|cannot open|can not be reused|^ngspice exit status' "$log"; then
    echo "logic: run $run failed; see $dir/$log" >&2
    grep -Ei '^\s*error|aborted|cannot open|can not be reused' "$log" | head -3 | sed 's/^/  /' >&2
    failed=1
  fi
done
[ $failed = 0 ] || exit 1

cd "$root"
python3 -m measure.logic judge --dir "$dir"

# the reset test: its closing line, or the bench fails
status=0
vvp -n "$dir/tb_reset.vvp" > "$dir/tb_reset.log" 2>&1 || status=$?
line=$(grep -E '^unknown_outputs = [0-9]+$' "$dir/tb_reset.log" | tail -n 1 || true)
if [ $status -ne 0 ] || [ -z "$line" ]; then
  cat "$dir/tb_reset.log" >&2
  echo "logic: tb_reset did not reach its closing line (exit $status)" >&2
  exit 1
fi
echo "$line"
